div16 testbench
.include circuits/div16.sp

.param per=208.333p
.param align_on=1u align_off=2u inj_off=1u
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 ; counter bits at time zero, 1 = high

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* RING PHASES
* The 1-fin drivers give ring-like edges, 15 to 20 ps from 10 to 90%.
* p3 starts high, so the counter clock starts low and the preset state holds until the first edge.
Vp3 p3_source 0 pulse({vdd} 0 {per/2} 10p 10p {per/2-10p} {per})
Vn3 n3_source 0 pulse(0 {vdd} {per/2} 10p 10p {per/2-10p} {per})
Vp1 p1_source 0 pulse({vdd} 0 {per/4} 10p 10p {per/2-10p} {per})
Vn1 n1_source 0 pulse(0 {vdd} {per/4} 10p 10p {per/2-10p} {per})
Xdrive_p3 p3_source p3 vdd vss ring_driver
Xdrive_n3 n3_source n3 vdd vss ring_driver
Xdrive_p1 p1_source p1 vdd vss ring_driver
Xdrive_n1 n1_source n1 vdd vss ring_driver
Cw_p3 p3 vss {0.3f*wire_scale}
Cw_n3 n3 vss {0.3f*wire_scale}
Cw_p1 p1 vss {0.3f*wire_scale}
Cw_n1 n1 vss {0.3f*wire_scale}
Xsign_det_p p3 vdd vss gate_load fins=2
Xsign_det_n n3 vdd vss gate_load fins=2

* CONTROLLER LEVELS
Valign align_source 0 pwl(0 0 {align_on} 0 {align_on+10p} {vdd} {align_off} {vdd} {align_off+10p} 0)
Ralign align_source align 1k
Vinj inj_source 0 pwl(0 {vdd} {inj_off} {vdd} {inj_off+10p} 0)
Rinj inj_source inj_en 1k

* DEVICE UNDER TEST
Xdut p3 n3 p1 n1 align inj_en sel selb win winb fb div q0 q1 q2 q3 q4 q5 q6 q7 vdd vss div16

* LOADS
* The q and div loads (8+8 fins) stand for about 1 fF of controller input.
Xmux_sel sel vdd vss gate_load fins=4
Xmux_selb selb vdd vss gate_load fins=4
Xsign_det_win win vdd vss gate_load fins=2
Xpfd_winb winb vdd vss gate_load fins=2
Xpfd_fb fb vdd vss gate_load fins=2
Xsync_q0 q0 vdd vss gate_load fins=8
Xsync_q1 q1 vdd vss gate_load fins=8
Xsync_q2 q2 vdd vss gate_load fins=8
Xsync_q3 q3 vdd vss gate_load fins=8
Xsync_q4 q4 vdd vss gate_load fins=8
Xsync_q5 q5 vdd vss gate_load fins=8
Xsync_q6 q6 vdd vss gate_load fins=8
Xsync_q7 q7 vdd vss gate_load fins=8
Xclk_div div vdd vss gate_load fins=8

* STARTING STATE
.ic v(xdut.x0.z)={vdd*(1-b0)} v(xdut.x1.z)={vdd*(1-b1)} v(xdut.x2.z)={vdd*(1-b2)} v(xdut.x3.z)={vdd*(1-b3)}
.ic v(xdut.x4.z)={vdd*(1-b4)} v(xdut.x5.z)={vdd*(1-b5)} v(xdut.x6.z)={vdd*(1-b6)} v(xdut.x7.z)={vdd*(1-b7)}

.subckt ring_driver in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n}
Np1 mid in vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n}
Nn2 out mid vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n}
Np2 out mid vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n}
Cw_mid mid vss {0.15f*wire_scale}
.ends ring_driver

.subckt gate_load in vdd vss fins=2
Nn out in vss vss nmos_lvt l=20n nfin={fins} asej={fins*0.9e-15} adej={fins*0.9e-15} psej={fins*66n} pdej={fins*66n}
Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*0.9e-15} adej={fins*0.9e-15} psej={fins*66n} pdej={fins*66n}
.ends gate_load

.control
* Each window edge may move by a quarter period less half the full p3 transition (t_edge).
let t_edge = 52e-12
let per_run1 = 1/4.8e9
let per_run2 = 1/5.5e9
let per_run3 = 1/4.0e9
let stop_run1 = 37*per_run1
let stop_run2 = 19*per_run2
let stop_run3 = 4*per_run3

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
let ok = 1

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
let ok = 1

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
let ok = 1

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
