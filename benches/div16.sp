div16 testbench
.include circuits/div16.sp

.param per=208.333p
.param align_on=1u align_off=2u inj_off=1u
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 ; counter bits at time zero, 1 = high
.param band=0 vctrl=0.28 p1_shift=0

* The detector's and the pfd's series stacks leave no operating point at ff without a shunt
* on every node.
.option rshunt=1e10

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* RING BIAS AND BAND
Vvctrl vctrl_source 0 {vctrl}
Rvctrl vctrl_source vctrl 1k
Ven en_source 0 {vdd}
Ren en_source en 1k
Rpreset vss preset 1k
Ricp0 vss icp0 1k
Ricp1 vss icp1 1k
Ricp2 vss icp2 1k
Xbias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd vss bias
Vband0 band0_source 0 {vdd*(band-2*floor(band/2))}
Vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2_source 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 band3_source 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vband4 band4_source 0 {vdd*floor(band/16)}
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rband3 band3_source band3 1k
Rband4 band4_source band4 1k

* RING PHASES
* Each phase pair comes out of two copies of a ring stage, at the band and vctrl where one
* stage delays an edge by an eighth of the period, as in the ring at 4.8 GHz. Two stages take
* about a quarter period, so the sources lead by that much. p3 starts high, so the counter
* clock starts low and the preset state holds until the first edge. p1 skips its first
* period, and p1_shift puts it a quarter period ahead of p3 at the mid-supply crossings.
Vp3 p3_source 0 pulse({vdd} 0 {per/4} 10p 10p {per/2-10p} {per})
Vn3 n3_source 0 pulse(0 {vdd} {per/4} 10p 10p {per/2-10p} {per})
Vp1 p1_source 0 pulse({vdd} 0 {per+p1_shift} 10p 10p {per/2-10p} {per})
Vn1 n1_source 0 pulse(0 {vdd} {per+p1_shift} 10p 10p {per/2-10p} {per})
Xlead3 p3_source n3_source lead3_p lead3_n vbn vbp vdd vss ring_stage
Xstage3 lead3_p lead3_n p3 n3 vbn vbp vdd vss ring_stage
Xlead1 p1_source n1_source lead1_p lead1_n vbn vbp vdd vss ring_stage
Xstage1 lead1_p lead1_n p1 n1 vbn vbp vdd vss ring_stage

* The mux and the detector take ref_inj and ref_injb as the loop holds them at balance, in
* step with p3 and n3, so their select devices switch with the levels of lock.
Xstage_ref lead3_p lead3_n ref_inj ref_injb vbn vbp vdd vss ring_stage

Xband_lead3_p lead3_p band0 band1 band2 band3 band4 vdd vss band_bank
Xband_lead3_n lead3_n band0 band1 band2 band3 band4 vdd vss band_bank
Xband_lead1_p lead1_p band0 band1 band2 band3 band4 vdd vss band_bank
Xband_lead1_n lead1_n band0 band1 band2 band3 band4 vdd vss band_bank
Xband_p3 p3 band0 band1 band2 band3 band4 vdd vss band_bank
Xband_n3 n3 band0 band1 band2 band3 band4 vdd vss band_bank
Xband_p1 p1 band0 band1 band2 band3 band4 vdd vss band_bank
Xband_n1 n1 band0 band1 band2 band3 band4 vdd vss band_bank
Xband_ref ref_inj band0 band1 band2 band3 band4 vdd vss band_bank
Xband_refb ref_injb band0 band1 band2 band3 band4 vdd vss band_bank
Cw_ref ref_inj vss {0.15f*wire_scale*inject_wire_scale}
Cw_refb ref_injb vss {0.15f*wire_scale*inject_wire_scale}

* RING LOADS
* p3 and n3 feed the mux, p1 and n1 the next ring stage, as in the ring.
Xmux p3 n3 ref_inj ref_injb sel selb p0 n0 vbn vbp vdd vss inj_mux
Xband_p0 p0 band0 band1 band2 band3 band4 vdd vss band_bank
Xband_n0 n0 band0 band1 band2 band3 band4 vdd vss band_bank
Xnext_p0 p0 vdd vss stage_input
Xnext_n0 n0 vdd vss stage_input
Xstage2 p1 n1 p2 n2 vbn vbp vdd vss ring_stage
Xband_p2 p2 band0 band1 band2 band3 band4 vdd vss band_bank
Xband_n2 n2 band0 band1 band2 band3 band4 vdd vss band_bank
Xnext_p2 p2 vdd vss stage_input
Xnext_n2 n2 vdd vss stage_input

* CONTROLLER LEVELS
Valign align_source 0 pwl(0 0 {align_on} 0 {align_on+10p} {vdd} {align_off} {vdd} {align_off+10p} 0)
Ralign align_source align 1k
Vinj inj_source 0 pwl(0 {vdd} {inj_off} {vdd} {inj_off+10p} 0)
Rinj inj_source inj_en 1k
Vpen pen_source 0 {vdd}
Rpen pen_source pen 1k
Rfup vss fup 1k
Rfdn vss fdn 1k

* DEVICE UNDER TEST
Xdut p3 n3 p1 n1 align inj_en sel selb win winb fb div q0 q1 q2 q3 q4 q5 q6 q7 vdd vss div16

* WINDOW AND FB LOADS
Xpfd ref_inj fb winb pen fup fdn up upb dn dnb vdd vss pfd
Xsign_det p3 n3 ref_inj ref_injb win early valid vdd vss sign_det
Xsync_early early vdd vss synchroniser_input
Xsync_valid valid vdd vss synchroniser_input

* CONTROLLER LOADS
Xsync_q0 q0 vdd vss synchroniser_input
Xsync_q1 q1 vdd vss synchroniser_input
Xsync_q2 q2 vdd vss synchroniser_input
Xsync_q3 q3 vdd vss synchroniser_input
Xsync_q4 q4 vdd vss synchroniser_input
Xsync_q5 q5 vdd vss synchroniser_input
Xsync_q6 q6 vdd vss synchroniser_input
Xsync_q7 q7 vdd vss synchroniser_input
Xclock_div div vdd vss clock_input

* STARTING STATE
.ic v(xdut.x0.z)={vdd*(1-b0)} v(xdut.x1.z)={vdd*(1-b1)} v(xdut.x2.z)={vdd*(1-b2)} v(xdut.x3.z)={vdd*(1-b3)}
.ic v(xdut.x4.z)={vdd*(1-b4)} v(xdut.x5.z)={vdd*(1-b5)} v(xdut.x6.z)={vdd*(1-b6)} v(xdut.x7.z)={vdd*(1-b7)}

* NEXT STAGE INPUTS
.subckt stage_input in vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=12 asej={12*0.9e-15} adej={12*0.9e-15} psej={12*66n} pdej={12*66n}
Np out in vdd vdd pmos_lvt l=20n nfin=15 asej={15*0.9e-15} adej={15*0.9e-15} psej={15*66n} pdej={15*66n}
Cw_out out vss {0.15f*wire_scale}
.ends stage_input

* The controller is made of the kit's rvt cells. A synchroniser's first flop takes D on
* 3+3 fins in series with its clock devices, which are on while its master is open.
.subckt synchroniser_input d vdd vss
Nd_n stack_n d vss vss nmos_rvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n}
Nclock_n master vdd stack_n vss nmos_rvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n}
Nd_p stack_p d vdd vdd pmos_rvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n}
Nclock_p master vss stack_p vdd pmos_rvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n}
Cw_master master vss {0.15f*wire_scale}
Cw_route d vss {1f*wire_scale}
.ends synchroniser_input

.subckt clock_input clock vdd vss
Nn out clock vss vss nmos_rvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Np out clock vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Cw_out out vss {0.15f*wire_scale}
Cw_route clock vss {1f*wire_scale}
.ends clock_input

.control
* Each window edge may move by a quarter period less half the full p3 transition (t_edge).
let t_edge = 52e-12
let per_run1 = 1/4.8e9
let per_run2 = 1/5.5e9
let per_run3 = 1/4.0e9
let stop_run1 = 37*per_run1
let stop_run2 = 19*per_run2
let stop_run3 = 4*per_run3

* OPERATING POINT OF THE RING STAGES
* Bands 0 and 16 at 0.28 V, near the preset, give the band whose stage delay is nearest an
* eighth of the 4.8 GHz period, taken as linear in the code. vctrl then follows secant steps
* until the delay is within 0.5%.
let target = per_run1/8
let stop_search = 3.5*per_run1
let delays = vector(2)
let band_code = 0
let vctrl_now = 0.28
let vctrl_last = 0
let delay_last = 0
let slope = -25e-12
let stage_delay = 0
let quarter_error = 0
let shift = 0
let converged = 0
let search_failed = 0
let found = 0
let delay_now = 0
let quarter_now = 0
let shift_last = 0
let shift_before = 0
let quarter_last = 0
let quarter_before = 0
let shift_runs = 0
let job = 0
alterparam per = $&per_run1
while job lt 8
  if job eq 1
    let band_code = 16
  end
  if job eq 2
    if delays[1] gt delays[0]
      let band_code = floor(16*(target - delays[0])/(delays[1] - delays[0]) + 0.5)
      let band_code = max(min(band_code, 31), 0)
    else
      let search_failed = 1
    end
  end
  alterparam band = $&band_code
  alterparam vctrl = $&vctrl_now
  alterparam p1_shift = $&shift
  reset
  tran 1p $&stop_search 0 1p
  let vh = v(vdd)[0]/2
  let lead_rise = -1
  let lead_fall = -1
  let out_fall = -1
  let out_rise = -1
  let p3_rise = -1
  let p3_fall = -1
  let p1_rise = -1
  let p1_fall = -1
  let reached = -1
  meas tran lead_rise when v(lead1_p)=$&vh rise=2 > /dev/null
  meas tran lead_fall when v(lead1_p)=$&vh fall=2 > /dev/null
  meas tran out_fall when v(p1)=$&vh fall=1 from=$&lead_rise > /dev/null
  meas tran out_rise when v(p1)=$&vh rise=1 from=$&lead_fall > /dev/null
  meas tran p3_rise when v(p3)=$&vh rise=3 > /dev/null
  meas tran p3_fall when v(p3)=$&vh fall=3 > /dev/null
  let from_rise = p3_rise - per_run1/2
  let from_fall = p3_fall - per_run1/2
  meas tran p1_rise when v(p1)=$&vh rise=1 from=$&from_rise > /dev/null
  meas tran p1_fall when v(p1)=$&vh fall=1 from=$&from_fall > /dev/null
  let end_time = stop_search - 1p
  meas tran reached find v(vdd) at=$&end_time > /dev/null
  let found = (lead_rise gt 0) * (lead_fall gt 0) * (out_fall gt 0) * (out_rise gt 0)
  let found = found * (p3_rise gt 0) * (p3_fall gt 0) * (p1_rise gt 0) * (p1_fall gt 0) * (reached gt 0)
  if found eq 0
    let search_failed = 1
  end
  let delay_now = ((out_fall - lead_rise) + (out_rise - lead_fall))/2
  let quarter_now = ((p3_rise - p1_rise) + (p3_fall - p1_fall))/2 - per_run1/4
  destroy $curplot

  if search_failed eq 0
    if job lt 2
      let delays[job] = delay_now
    else
      if abs(delay_now - target) lt 0.005*target
        let converged = 1
        let stage_delay = delay_now
        let quarter_error = quarter_now
        let job = 8
      else
        * secant from the second vctrl run on, the guessed slope before
        if job gt 2
          if abs(vctrl_now - vctrl_last) gt 1e-6
            let slope = (delay_now - delay_last)/(vctrl_now - vctrl_last)
          end
        end
        let vctrl_last = vctrl_now
        let delay_last = delay_now
        let vctrl_now = vctrl_now + (target - delay_now)/slope
        let vctrl_now = max(min(vctrl_now, 0.5), 0.15)
      end
    end
  else
    let job = 8
  end
  let job = job + 1
end

* p1_shift by two secant steps, since the chains share the bias lines and p1 does not
* follow its own source exactly
while (converged eq 1) * (shift_runs lt 2)
  let shift_last = shift
  let quarter_last = quarter_error
  if shift_runs eq 0
    let shift = quarter_error
  else
    let shift = shift - quarter_error*(shift - shift_before)/(quarter_error - quarter_before)
  end
  let shift_before = shift_last
  let quarter_before = quarter_last
  alterparam p1_shift = $&shift
  reset
  tran 1p $&stop_search 0 1p
  let vh = v(vdd)[0]/2
  let p3_rise = -1
  let p3_fall = -1
  let p1_rise = -1
  let p1_fall = -1
  meas tran p3_rise when v(p3)=$&vh rise=3 > /dev/null
  meas tran p3_fall when v(p3)=$&vh fall=3 > /dev/null
  let from_rise = p3_rise - per_run1/2
  let from_fall = p3_fall - per_run1/2
  meas tran p1_rise when v(p1)=$&vh rise=1 from=$&from_rise > /dev/null
  meas tran p1_fall when v(p1)=$&vh fall=1 from=$&from_fall > /dev/null
  let found = (p3_rise gt 0) * (p3_fall gt 0) * (p1_rise gt 0) * (p1_fall gt 0)
  let quarter_error = ((p3_rise - p1_rise) + (p3_fall - p1_fall))/2 - per_run1/4
  destroy $curplot
  let converged = found
  let shift_runs = shift_runs + 1
end
if converged eq 1
  let band_4g8 = band_code
  let vctrl_4g8_v = vctrl_now
  let stage_delay_ps = stage_delay*1e12
  let quarter_error_ps = quarter_error*1e12
  print band_4g8
  print vctrl_4g8_v
  print stage_delay_ps
  print quarter_error_ps
else
  echo "ERROR: no vctrl gives a stage delay of an eighth of the 4.8 GHz period"
end

* RUN 1: 4.8 GHZ, ILLEGAL START, CLEAR, WINDOW PLACEMENT, INJECTION OFF
* The start state 10100000 is outside the Johnson sequence. align is released a quarter
* period after a p3 rising edge, where a reference edge in lock puts it.
let align_on = 2*per_run1
let align_off = 4.25*per_run1
let inj_off = 24*per_run1
alterparam per = $&per_run1
alterparam align_on = $&align_on
alterparam align_off = $&align_off
alterparam inj_off = $&inj_off
alterparam b0 = 1
alterparam b2 = 1
reset
tran 1p $&stop_run1 0 1p
let per = per_run1
let stop = stop_run1
let vh = v(vdd)[0]/2
let limit = per/4 - t_edge/2
let ok = converged

let tail = -1
let from = stop - per
meas tran tail when v(p3)=$&vh rise=1 from=$&from > /dev/null
let ok = ok * (tail gt 0)

* bits just before align and while it is held
let illegal = 0
let cleared = 1
let before = align_on - 0.1*per
let during = align_off - 0.15*per
let last = -1
let changes = 0
foreach bit q0 q1 q2 q3 q4 q5 q6 q7
  let level = -1
  meas tran level find v($bit) at=$&before > /dev/null
  let ok = ok * (level gt -0.5)
  let high = level gt vh
  if last gt -0.5
    let changes = changes + abs(high - last)
  end
  let last = high
  let level = -1
  meas tran level find v($bit) at=$&during > /dev/null
  let ok = ok * (level gt -0.5)
  if level gt vh
    let cleared = 0
  end
end
if changes gt 1
  let illegal = 1
end

* release and first window
let release = -1
meas tran release when v(align)=$&vh fall=1 > /dev/null
let ok = ok * (release gt 0)
let first_edge = -1
meas tran first_edge when v(p3)=$&vh rise=1 from=$&release > /dev/null
let ok = ok * (first_edge gt 0)

let open1 = -1
let close1 = -1
let open2 = -1
let close2 = -1
let sel_open = -1
let sel_close = -1
let winb_open = -1
let winb_close = -1
let selb_open = -1
let selb_close = -1
let winb_open2 = -1
let winb_close2 = -1
meas tran open1 when v(win)=$&vh rise=1 from=$&release > /dev/null
meas tran close1 when v(win)=$&vh fall=1 from=$&release > /dev/null
meas tran open2 when v(win)=$&vh rise=2 from=$&release > /dev/null
meas tran close2 when v(win)=$&vh fall=2 from=$&release > /dev/null
meas tran sel_open when v(sel)=$&vh rise=1 from=$&release > /dev/null
meas tran sel_close when v(sel)=$&vh fall=1 from=$&release > /dev/null
meas tran winb_open when v(winb)=$&vh fall=1 from=$&release > /dev/null
meas tran winb_close when v(winb)=$&vh rise=1 from=$&release > /dev/null
meas tran selb_open when v(selb)=$&vh fall=1 from=$&release > /dev/null
meas tran selb_close when v(selb)=$&vh rise=1 from=$&release > /dev/null
meas tran winb_open2 when v(winb)=$&vh fall=2 from=$&release > /dev/null
meas tran winb_close2 when v(winb)=$&vh rise=2 from=$&release > /dev/null
let ok = ok * (open1 gt 0) * (close1 gt 0) * (open2 gt 0) * (close2 gt 0)
let ok = ok * (sel_open gt 0) * (sel_close gt 0) * (selb_open gt 0) * (selb_close gt 0)
let ok = ok * (winb_open gt 0) * (winb_close gt 0) * (winb_open2 gt 0) * (winb_close2 gt 0)

let edge1 = -1
let edge2 = -1
meas tran edge1 when v(p3)=$&vh rise=1 from=$&open1 > /dev/null
meas tran edge2 when v(p3)=$&vh rise=1 from=$&open2 > /dev/null
let ok = ok * (edge1 gt 0) * (edge2 gt 0)

* ring phase edges from 10 to 90%, in the cycle before the first window
let low = 0.2*vh
let high = 1.8*vh
let p1_from = edge1 - 1.5*per
let p3_from = edge1 - 1.25*per
let p1_rise_low = -1
let p1_rise_high = -1
let p1_fall_high = -1
let p1_fall_low = -1
let p3_rise_low = -1
let p3_rise_high = -1
let p3_fall_high = -1
let p3_fall_low = -1
meas tran p1_rise_low when v(p1)=$&low rise=1 from=$&p1_from > /dev/null
meas tran p1_rise_high when v(p1)=$&high rise=1 from=$&p1_from > /dev/null
meas tran p1_fall_high when v(p1)=$&high fall=1 from=$&p1_from > /dev/null
meas tran p1_fall_low when v(p1)=$&low fall=1 from=$&p1_from > /dev/null
meas tran p3_rise_low when v(p3)=$&low rise=1 from=$&p3_from > /dev/null
meas tran p3_rise_high when v(p3)=$&high rise=1 from=$&p3_from > /dev/null
meas tran p3_fall_high when v(p3)=$&high fall=1 from=$&p3_from > /dev/null
meas tran p3_fall_low when v(p3)=$&low fall=1 from=$&p3_from > /dev/null
let ok = ok * (p1_rise_low gt 0) * (p1_rise_high gt 0) * (p1_fall_high gt 0) * (p1_fall_low gt 0)
let ok = ok * (p3_rise_low gt 0) * (p3_rise_high gt 0) * (p3_fall_high gt 0) * (p3_fall_low gt 0)

* second window, after inj_en has fallen
let from = open2 - per/4
let to = close2 + per/4
let sel_peak = -1
let selb_dip = -1
let win_peak = -1
meas tran sel_peak max v(sel) from=$&from to=$&to > /dev/null
meas tran selb_dip min v(selb) from=$&from to=$&to > /dev/null
meas tran win_peak max v(win) from=$&from to=$&to > /dev/null
let ok = ok * (sel_peak gt -0.5) * (selb_dip gt -0.5) * (win_peak gt -0.5)

if ok = 1
  let cycles_per_window = floor((open2 - open1)/per + 0.5)
  let first_window_edge = floor((edge1 - first_edge)/per + 0.5) + 1

  * largest distance of an opening edge from its ideal place
  let worst = 0
  let error = abs(open1 - edge1 + per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(sel_open - edge1 + per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(winb_open - edge1 + per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(selb_open - edge1 + per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(open2 - edge2 + per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(winb_open2 - edge2 + per/4)
  let worst = (worst + error + abs(worst - error))/2
  let open_margin_ps = (limit - worst)*1e12

  * same for the closing edges
  let worst = 0
  let error = abs(close1 - edge1 - per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(sel_close - edge1 - per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(winb_close - edge1 - per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(selb_close - edge1 - per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(close2 - edge2 - per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(winb_close2 - edge2 - per/4)
  let worst = (worst + error + abs(worst - error))/2
  let close_margin_ps = (limit - worst)*1e12

  * sel against win, selb against winb
  let worst = 0
  let error = abs(sel_open - open1)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(sel_close - close1)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(selb_open - winb_open)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(selb_close - winb_close)
  let worst = (worst + error + abs(worst - error))/2
  let sel_win_skew_ps = worst*1e12

  let sel_held_low = (sel_peak lt 0.1*vh) * (selb_dip gt 1.9*vh) * (win_peak gt 1.9*vh)
  let illegal_cleared = illegal * cleared * (cycles_per_window eq 16)

  print cycles_per_window
  print first_window_edge
  print open_margin_ps
  print close_margin_ps
  print sel_win_skew_ps
  print sel_held_low
  print illegal_cleared

  let p1_rise_edge_ps = (p1_rise_high - p1_rise_low)*1e12
  let p1_fall_edge_ps = (p1_fall_low - p1_fall_high)*1e12
  let p3_rise_edge_ps = (p3_rise_high - p3_rise_low)*1e12
  let p3_fall_edge_ps = (p3_fall_low - p3_fall_high)*1e12
  print p1_rise_edge_ps
  print p1_fall_edge_ps
  print p3_rise_edge_ps
  print p3_fall_edge_ps
else
  echo "run at 4.8 GHz incomplete, its figures are not printed"
end

* RUN 2: 5.5 GHZ COUNT, FROM STATE 14 (00000011)
alterparam per = $&per_run2
alterparam align_on = 1u
alterparam align_off = 2u
alterparam inj_off = 1u
alterparam b0 = 0
alterparam b2 = 0
alterparam b6 = 1
alterparam b7 = 1
reset
tran 1p $&stop_run2 0 1p
let per = per_run2
let stop = stop_run2
let vh = v(vdd)[0]/2
let limit = per/4 - t_edge/2
let ok = converged

let tail = -1
let from = stop - per
meas tran tail when v(p3)=$&vh rise=1 from=$&from > /dev/null
let ok = ok * (tail gt 0)

let from = per/2
let open1 = -1
let close1 = -1
let open2 = -1
let close2 = -1
meas tran open1 when v(win)=$&vh rise=1 from=$&from > /dev/null
meas tran close1 when v(win)=$&vh fall=1 from=$&from > /dev/null
meas tran open2 when v(win)=$&vh rise=2 from=$&from > /dev/null
meas tran close2 when v(win)=$&vh fall=2 from=$&from > /dev/null
let ok = ok * (open1 gt 0) * (close1 gt 0) * (open2 gt 0) * (close2 gt 0)
let edge1 = -1
let edge2 = -1
meas tran edge1 when v(p3)=$&vh rise=1 from=$&open1 > /dev/null
meas tran edge2 when v(p3)=$&vh rise=1 from=$&open2 > /dev/null
let ok = ok * (edge1 gt 0) * (edge2 gt 0)

if ok = 1
  let cycles = floor((open2 - open1)/per + 0.5)
  * every window edge against its limit
  let worst = 0
  let error = abs(open1 - edge1 + per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(open2 - edge2 + per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(close1 - edge1 - per/4)
  let worst = (worst + error + abs(worst - error))/2
  let error = abs(close2 - edge2 - per/4)
  let worst = (worst + error + abs(worst - error))/2
  let count_ok_5g5 = (cycles eq 16) * (worst lt limit)
  print count_ok_5g5
else
  echo "run at 5.5 GHz incomplete, its figures are not printed"
end

* RUN 3: 4.0 GHZ FB DELAY, FROM STATE 14
alterparam per = $&per_run3
reset
tran 1p $&stop_run3 0 1p
let per = per_run3
let stop = stop_run3
let vh = v(vdd)[0]/2
let ok = converged

let tail = -1
let from = stop - per
meas tran tail when v(p3)=$&vh rise=1 from=$&from > /dev/null
let ok = ok * (tail gt 0)

let from = per/2
let open1 = -1
let edge1 = -1
let fb_rise = -1
meas tran open1 when v(win)=$&vh rise=1 from=$&from > /dev/null
let ok = ok * (open1 gt 0)
meas tran edge1 when v(p3)=$&vh rise=1 from=$&open1 > /dev/null
meas tran fb_rise when v(fb)=$&vh rise=1 from=$&open1 > /dev/null
let ok = ok * (edge1 gt 0) * (fb_rise gt 0)

if ok = 1
  let fb_delay_ps = (fb_rise - edge1)*1e12
  print fb_delay_ps
else
  echo "run at 4.0 GHz incomplete, its figures are not printed"
end
.endc
.end
