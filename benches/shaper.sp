Reference shaper beside the ring: pair skews at the 4 GHz band
.include circuits/ring.sp
.include circuits/ref_shaper.sp

.param band=11

.subckt bench_inv a y vdd vss n=2 p=2
Nn y a vss vss nmos_lvt l=20n nfin=n asej={n*0.9e-15} adej={n*0.9e-15} psej={n*66n} pdej={n*66n}
Np y a vdd vdd pmos_lvt l=20n nfin=p asej={p*0.9e-15} adej={p*0.9e-15} psej={p*66n} pdej={p*66n}
Cw y vss {0.15f*wire_scale}
.ends bench_inv

.subckt tap_load node vdd vss
Nn vss node vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Np vdd node vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Cw node vss {0.3f*wire_scale}
.ends tap_load

* PFD REFERENCE GATE
* NAND2 with its other input at vdd, then the inverter, as the pfd puts on its ref input.
.subckt bench_pfd_input a vdd vss
Nnand_a nand a stack vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nnand_b stack vdd vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nnand_pa nand a vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nnand_pb nand vdd vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Ninv_n y nand vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Ninv_p y nand vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Cw_y y vss {0.15f*wire_scale}
.ends bench_pfd_input

* SUPPLY, REFERENCE AND CONTROLS
Vdd vdd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} 0.3n 30p 30p 0.6n 4n)
Rref ref_src ref_in 50
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Rlow 0 low 1k
Vvctrl vctrl_src 0 0.30
Rvctrl vctrl_src vctrl 1k
Vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3_src 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb4 b4_src 0 {vdd*floor(band/16)}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k

* REFERENCE PATH AT TRIM CODE 64
Xbuffer ref_in ref_pfd ref_trim ref_clk vdd 0 ref_buf
Xclock_pin ref_clk clock_pin vdd 0 bench_inv n=10 p=10 ; about 1 fF of gate
Xtrim ref_trim low low low low low low high ref_t ref_tb vdd 0 trim
Xshape ref_t ref_tb ref_inj ref_injb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper
Xtrim_pfd ref_pfd low low low low low low high ref_pfd_t ref_pfd_tb vdd 0 trim
Xshape_pfd ref_pfd_t ref_pfd_tb ref_pfd_s ref_pfd_sb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper
Nd_pfd_p vdd ref_pfd_s vdd vdd pmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; as on the top
Nd_pfd_n 0 ref_pfd_s 0 0 nmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; as on the top
Nd_pfdb_p vdd ref_pfd_sb vdd vdd pmos_lvt l=20n nfin=10 asej={10*0.9e-15} adej={10*0.9e-15} psej={10*66n} pdej={10*66n} ; as on the top
Nd_pfdb_n 0 ref_pfd_sb 0 0 nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; as on the top
Xpfd_ref ref_pfd_s vdd 0 bench_pfd_input

* MUX AND DETECTOR LOADS
* ref_inj is measured as it is injected, with sel high and the mux's ring inputs switching
* with it, as p3 and n3 do in lock. A second reference path stands in for p3 and n3, and it
* and the load mux run from a bias block of their own, so that only the two shapers share
* the ring's bias lines, as on the top.
Xstand_in_buffer ref_in stand_in_pfd stand_in_trim stand_in_clk vdd 0 ref_buf
Xstand_in_trim stand_in_trim low low low low low low high stand_in_t stand_in_tb vdd 0 trim
Xstand_in_shape stand_in_t stand_in_tb stand_in_p3 stand_in_n3 load_vbn load_vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper
Xload_mux stand_in_p3 stand_in_n3 ref_inj ref_injb high low load_p0 load_n0 load_vbn load_vbp vdd 0 inj_mux
Xload_band_p0 load_p0 b0 b1 b2 b3 b4 vdd 0 band_bank
Xload_band_n0 load_n0 b0 b1 b2 b3 b4 vdd 0 band_bank
Xload_bias vctrl low high high low low load_vbn load_vbp load_vbn_cp load_vbp_cp vdd 0 bias
Xdetector p3 n3 ref_inj ref_injb low early valid vdd 0 sign_det

* RING AT THE SAME BAND AND BIAS
* Injection is off, as in 15 of every 16 ring cycles.
Xbias vctrl low high high low low vbn vbp vbn_cp vbp_cp vdd 0 bias
Xring low high low high vbn vbp b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vdd 0 ring
Xload_p1 p1 vdd 0 tap_load
Xload_n1 n1 vdd 0 tap_load
Xload_p2 p2 vdd 0 tap_load
Xload_n2 n2 vdd 0 tap_load
Xdivider_p3 p3 fb_gate vdd 0 bench_inv n=2 p=2 ; div16's fb gate
Xdivider_n3 n3 count_clock vdd 0 bench_inv n=2 p=1 ; div16's clock inverter

* The detector's series stacks leave no operating point at ff without a shunt on every node.
.option rshunt=1e10

.ic v(xring.p0)=0 v(xring.n0)={vdd} v(p1)={vdd} v(n1)=0 v(p2)=0 v(n2)={vdd} v(p3)={vdd} v(n3)=0

.control
let failed = 0
let periods = vector(2)
let band_4g = 11
let job = 0

* Bands 5 and 21 first, then the band nearest 4 GHz, with the ring's period taken as
* linear in the band code between the two.
while job lt 3
  let code = 5 + 16*(job eq 1)
  if job eq 2
    let code = floor(5 + 16*(250p - periods[0])/(periods[1] - periods[0]) + 0.5)
    let code = max(min(code, 31), 0)
    let band_4g = code
  end
  alterparam band = $&code
  reset
  tran 1p 1.9n 0 1p
  let half = v(vdd)[0]/2

  * reference pair, on its first rising and falling edge
  let ref_rise = -1
  let refb_fall = -1
  let ref_fall = -1
  let refb_rise = -1
  let pfd_rise = -1
  meas tran ref_rise when v(ref_inj)=$&half rise=1 > /dev/null
  meas tran refb_fall when v(ref_injb)=$&half fall=1 > /dev/null
  meas tran ref_fall when v(ref_inj)=$&half fall=1 > /dev/null
  meas tran refb_rise when v(ref_injb)=$&half rise=1 > /dev/null
  meas tran pfd_rise when v(ref_pfd_s)=$&half rise=1 > /dev/null

  * ring pair, each p3 edge against the nearest n3 edge, two edges from 0.6 ns
  let ring_sum = 0
  let ring_fall_sum = 0
  let first_rise = 0
  let k = 1
  while k le 2
    let p3_rise = -1
    let n3_fall = -1
    let p3_fall = -1
    let n3_rise = -1
    meas tran p3_rise when v(p3)=$&half rise=$&k from=0.6n > /dev/null
    let from = p3_rise - 60p
    meas tran n3_fall when v(n3)=$&half fall=1 from=$&from > /dev/null
    meas tran p3_fall when v(p3)=$&half fall=$&k from=0.6n > /dev/null
    let from = p3_fall - 60p
    meas tran n3_rise when v(n3)=$&half rise=1 from=$&from > /dev/null
    if (p3_rise lt 0) or (n3_fall lt 0) or (p3_fall lt 0) or (n3_rise lt 0)
      let failed = failed + 1
    end
    if k eq 1
      let first_rise = p3_rise
    end
    let ring_sum = ring_sum + p3_rise - n3_fall
    let ring_fall_sum = ring_fall_sum + n3_rise - p3_fall
    let k = k + 1
  end
  let period = p3_rise - first_rise

  * end of run
  let reached = -1
  meas tran reached find v(vdd) at=1.89n > /dev/null
  if (ref_rise lt 0) or (refb_fall lt 0) or (ref_fall lt 0) or (refb_rise lt 0) or (pfd_rise lt 0) or (reached lt 0)
    let failed = failed + 1
  end
  if job lt 2
    let periods[job] = period
  end

  * figures, the row's own at the 4 GHz band
  if failed gt 0
    echo "shaper: a measure failed at band $&code, no figures"
  else
    let ring_ghz = 1e-9/period
    let skew_ring_ps = ring_sum/2*1e12
    let skew_ref_ps = (ref_rise - refb_fall)*1e12
    let difference = skew_ring_ps - skew_ref_ps
    let skew_ring_fall_ps = ring_fall_sum/2*1e12
    let skew_ref_fall_ps = (refb_rise - ref_fall)*1e12
    let pfd_to_mux_ps = (pfd_rise - ref_rise)*1e12
    if job eq 2
      echo "band_4g = $&band_4g"
      echo "ring_ghz = $&ring_ghz"
      echo "skew_ring_ps = $&skew_ring_ps"
      echo "skew_ref_ps = $&skew_ref_ps"
      echo "skew_difference_ps = $&difference"
      echo "skew_ring_fall_ps = $&skew_ring_fall_ps"
      echo "skew_ref_fall_ps = $&skew_ref_fall_ps"
      echo "pfd_to_mux_ps = $&pfd_to_mux_ps"
    end
    if job eq 0
      echo "ring_ghz_band5 = $&ring_ghz"
      echo "skew_difference_band5_ps = $&difference"
    end
    if job eq 1
      echo "ring_ghz_band21 = $&ring_ghz"
      echo "skew_difference_band21_ps = $&difference"
    end
  end
  destroy $curplot
  let job = job + 1
end
.endc
.end
