Trim code sweep driven by ref_buf, loaded as in the loop
.include circuits/ref_shaper.sp

* CODE BITS
.param code=0 width=1.97n period=4n delay=170p
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)} bit6={floor(code/64)-2*floor(code/128)}

.subckt bench_inv a y vdd vss n=2 p=2
Nn y a vss vss nmos_lvt l=20n nfin=n asej={n*0.9e-15} adej={n*0.9e-15} psej={n*66n} pdej={n*66n}
Np y a vdd vdd pmos_lvt l=20n nfin=p asej={p*0.9e-15} adej={p*0.9e-15} psej={p*66n} pdej={p*66n}
.ends bench_inv

* SOLVER
* The sparse solver found no operating point at code 24 at tt with the bias block in the deck.
.option klu

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
* ref_in rests low before each measured rising edge, as it does for 2 ns in the loop, so the
* operating point starts with the load bank charged as in steady state. (Starting high and
* dropping ref_in 120 ps before the edge left the bank part-charged at high codes: code 127
* came 19 ps early.)
Vref ref_src 0 pulse(0 {vdd} {delay} 30p 30p {width} {period})
Rref ref_src ref_in 50

Xbuffer ref_in ref_pfd ref_trim ref_clk vdd 0 ref_buf
Xclock_pin ref_clk clock_pin vdd 0 bench_inv n=10 p=10 ; about 1 fF of gate

* TRIM UNDER TEST
Vbit0 bit0_src 0 {bit0*vdd}
Vbit1 bit1_src 0 {bit1*vdd}
Vbit2 bit2_src 0 {bit2*vdd}
Vbit3 bit3_src 0 {bit3*vdd}
Vbit4 bit4_src 0 {bit4*vdd}
Vbit5 bit5_src 0 {bit5*vdd}
Vbit6 bit6_src 0 {bit6*vdd}
Rbit0 bit0_src t0 1k
Rbit1 bit1_src t1 1k
Rbit2 bit2_src t2 1k
Rbit3 bit3_src t3 1k
Rbit4 bit4_src t4 1k
Rbit5 bit5_src t5 1k
Rbit6 bit6_src t6 1k
Xtrim ref_trim t0 t1 t2 t3 t4 t5 t6 ref_inj ref_injb vdd 0 trim

* SHAPER
* The trim drives the reference shaper, biased as in the loop at mid vctrl and band 11. Plain
* inverters in its place read the pair skew 0.3 to 0.5 ps wider, because the shaper's starved
* input stage has another p/n balance and Miller charge.
Vvctrl vctrl_src 0 0.30
Rvctrl vctrl_src vctrl 1k
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Rlow 0 low 1k
Xbias vctrl low high high low low vbn vbp vbn_cp vbp_cp vdd 0 bias
Xshaper ref_inj ref_injb shaped shapedb vbn vbp high high low high low vdd 0 ref_shaper
Cw_shaper_in ref_inj 0 {0.15f*wire_scale}
Cw_shaper_inb ref_injb 0 {0.15f*wire_scale}

* REPLICA TRIM INPUT
* ref_pfd carries only the input stage of the code-64 replica, to keep the sweep short.
* The ref_buf testbench has the whole replica.
Xreplica_input ref_pfd replica_delay vdd 0 bench_inv n=3 p=3

.control
let rise_delay = vector(128)
let skew = vector(128)
let edge = vector(128)
let fall_delay = vector(6)
let failed = 0
let delay_mid = 0
let k = 0

* RISING EDGE AT EVERY CODE
while const.k < 128
  alterparam code = $&const.k
  reset
* The stop time follows the code and leaves about 25 ps after the edge at ss, so a late edge fails its measure.
  let stop = 310e-12 + 0.6e-12*const.k
  tran 1p $&stop
  let half = v(vdd)[0]/2
  let low = 0.2*v(vdd)[0]
  let high = 0.8*v(vdd)[0]
  let rise = -1
  let fall = -1
  let slope = -1
  meas tran rise trig v(ref_in) val=$&half rise=1 targ v(ref_inj) val=$&half rise=1 > /dev/null
  meas tran fall trig v(ref_in) val=$&half rise=1 targ v(ref_injb) val=$&half fall=1 > /dev/null
  meas tran slope trig v(ref_inj) val=$&low rise=1 targ v(ref_inj) val=$&high rise=1 > /dev/null
  if (rise lt 0) or (fall lt 0) or (slope lt 0)
    let const.failed = const.failed + 1
  end
  let const.rise_delay[const.k] = rise
  let const.skew[const.k] = rise - fall
  let const.edge[const.k] = slope
  destroy $curplot
  let const.k = const.k + 1
end

* FALLING EDGE ACROSS THE CARRIES
alterparam delay = 20p
alterparam width = 300p
let const.k = 0
foreach value 0 1 63 64 126 127
  alterparam code = $value
  reset
  tran 1p 550p
  let half = v(vdd)[0]/2
  let drop = -1
  meas tran drop trig v(ref_in) val=$&half fall=1 targ v(ref_inj) val=$&half fall=1 > /dev/null
  if drop lt 0
    let const.failed = const.failed + 1
  end
  let const.fall_delay[const.k] = drop
  destroy $curplot
  let const.k = const.k + 1
end

* REPEAT AT CODE 64
* The second rising edge falls in the last nanosecond, so a cut run fails here.
alterparam width = 470p
alterparam period = 1n
alterparam code = 64
reset
tran 1p 1.3n
let half = v(vdd)[0]/2
let again = -1
meas tran again trig v(ref_in) val=$&half rise=2 targ v(ref_inj) val=$&half rise=2 > /dev/null
if again lt 0
  let const.failed = const.failed + 1
end
let const.delay_mid = again
setplot const

* FIGURES
if failed gt 0
  echo "trim: $&failed measures failed, no figures"
else
  let steps = rise_delay[1,127] - rise_delay[0,126]
  let fall_steps = vector(3)
  let fall_steps[0] = fall_delay[1] - fall_delay[0]
  let fall_steps[1] = fall_delay[3] - fall_delay[2]
  let fall_steps[2] = fall_delay[5] - fall_delay[4]
  let step_max_ps = vecmax(steps)*1e12
  let step_min_ps = vecmin(steps)*1e12
  let range_ps = (rise_delay[127] - rise_delay[0])*1e12
  let monotonic = (vecmin(steps) gt 0) and (vecmin(fall_steps) gt 0)
  let skew_max_ps = vecmax(abs(skew))*1e12
  let edge_max_ps = vecmax(edge)*1e12
  let delay_mid_ps = delay_mid*1e12
  let repeat_ps = abs(delay_mid - rise_delay[64])*1e12
  let fall_step_min_ps = vecmin(fall_steps)*1e12
  echo "step_max_ps = $&step_max_ps"
  echo "step_min_ps = $&step_min_ps"
  echo "range_ps = $&range_ps"
  echo "monotonic = $&monotonic"
  echo "skew_max_ps = $&skew_max_ps"
  echo "delay_mid_ps = $&delay_mid_ps"
  echo "edge_max_ps = $&edge_max_ps"
  echo "fall_step_min_ps = $&fall_step_min_ps"
  echo "repeat_ps = $&repeat_ps"

  * DELAY OF EVERY CODE
  * Against code 0, with the code in three digits for the model's parameter names.
  let code_index = 0
  while code_index lt 128
    let delay_ps = (rise_delay[code_index] - rise_delay[0])*1e12
    if code_index lt 10
      echo "delay_ps_00$&code_index = $&delay_ps"
    else
      if code_index lt 100
        echo "delay_ps_0$&code_index = $&delay_ps"
      else
        echo "delay_ps_$&code_index = $&delay_ps"
      end
    end
    let code_index = code_index + 1
  end
end
.endc
.end
