Output buffer: duty cycle, edge, delay and power into the sampling switch

* RING-LIKE DRIVER
* Two inverters and a replica of the rest of the ring node give about 21 ps edges at tt.
.subckt edge_driver in out vdd vss
Nfirst_n mid in vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nfirst_p mid in vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nlast_n out mid vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n}
Nlast_p out mid vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n}
Nrest_n rest out vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Nrest_p rest out vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Cmid mid vss {0.15f*wire_scale}
Crest rest vss {0.15f*wire_scale}
Cout out vss {0.3f*wire_scale}
.ends edge_driver

* SUPPLIES
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vss vss 0 0

* STIMULUS
.param period=250p edge=20p
Vp inp_src 0 pulse(0 {vdd} {period-edge/2} {edge} {edge} {period/2-edge} {period})
Vn inn_src 0 pulse({vdd} 0 {period-edge/2} {edge} {edge} {period/2-edge} {period})
Xinp_drv inp_src inp vdd vss edge_driver
Xinn_drv inn_src inn vdd vss edge_driver

* DEVICE UNDER TEST
Xbuf inp inn out vdd_buf vss outbuf

* SAMPLING SWITCH
Vbias bias 0 0.35
Rsource bias switch_s 50
Rdrain bias switch_d 50
Nswitch switch_d out switch_s vss nmos_lvt l=20n nfin=64 asej={64*0.9e-15} adej={64*0.9e-15} psej={64*66n} pdej={64*66n}

.control
* Each frequency runs 14 cycles and is judged on cycles 6 to 12. Results are kept in
* shell variables because every run starts a new plot, and measures write to /dev/null
* so that only the figures are printed.
set missing = 0
set index = 0
foreach period 250e-12 312.5e-12 208.333e-12
  alterparam period = $period
  reset
  let stop = 14*$period
  tran 1p $&stop 0 1p
  let half = 0.5*v(vdd)[0]
  set half = "$&half"
  let missing = $missing

  * DUTY CYCLE
  let high_sum = 0
  let cycle = 6
  while cycle lt 13
    let rise_t = -1
    let fall_t = -1
    meas tran rise_t when v(out)=$half rise=$&cycle > /dev/null
    meas tran fall_t when v(out)=$half fall=1 td=$&rise_t > /dev/null
    if rise_t lt 0 or fall_t lt rise_t
      let missing = missing + 1
    end
    let high_sum = high_sum + fall_t - rise_t
    let cycle = cycle + 1
  end
  let first_rise = -1
  let last_rise = -1
  meas tran first_rise when v(out)=$half rise=6 > /dev/null
  meas tran last_rise when v(out)=$half rise=13 > /dev/null
  if first_rise lt 0 or last_rise lt 0
    let missing = missing + 1
  end
  let duty = 100*high_sum/(last_rise - first_rise)
  set duty_$index = "$&duty"
  set missing = "$&missing"
  let index = $index + 1
  set index = "$&index"
end

* EDGES, DELAY AND POWER AT 4 GHZ
alterparam period = 250e-12
reset
tran 1p 3.5n 0 1p
let half = 0.5*v(vdd)[0]
set half = "$&half"
let level = 0.2*v(vdd)[0]
set low = "$&level"
let level = 0.8*v(vdd)[0]
set high = "$&level"
meas tran rise_low when v(out)=$low rise=8 > /dev/null
meas tran rise_high when v(out)=$high rise=8 > /dev/null
meas tran fall_high when v(out)=$high fall=8 > /dev/null
meas tran fall_low when v(out)=$low fall=8 > /dev/null
let edge_ps = 1e12*max(rise_high - rise_low, fall_low - fall_high)
meas tran in_low when v(inp)=$low rise=8 > /dev/null
meas tran in_high when v(inp)=$high rise=8 > /dev/null
let input_edge_ps = 1e12*(in_high - in_low)
meas tran in_rise when v(inp)=$half rise=8 > /dev/null
meas tran in_fall when v(inp)=$half fall=8 > /dev/null
meas tran out_rise when v(out)=$half rise=1 td=$&in_rise > /dev/null
meas tran out_fall when v(out)=$half fall=1 td=$&in_fall > /dev/null
let delay_ps = 0.5e12*(out_rise - in_rise + out_fall - in_fall)
let buffer_power = -v(vdd_buf)*i(vbuf)
meas tran power_w avg buffer_power from=1.5n to=3.5n > /dev/null
let power_uw = 1e6*power_w

if $missing eq 0
  echo "duty_pct = $duty_0"
  echo "duty_3g2_pct = $duty_1"
  echo "duty_4g8_pct = $duty_2"
  echo "edge_ps = $&edge_ps"
  echo "delay_ps = $&delay_ps"
  echo "power_uw = $&power_uw"
  echo "input_edge_ps = $&input_edge_ps"
else
  echo "ERROR: $missing output edges were not found"
end
.endc
.end
