pfd_cp: phase detector and charge pump at 250 MHz

.param vstart=0.33
.param fb_lag=16p

* SUPPLY AND PUMP BIAS
vdd vdd 0 {vdd}
ibias_n vdd vbn 30u
Nbias_n vbn vbn 0 0 nmos_lvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
ibias_p vbp 0 30u
Nbias_p vbp vbp vdd vdd pmos_lvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}

* REFERENCE
* ref and p3 enter the same NAND2 and inverter (the copy inside the detector and the divider gate
* below) through 1 kohm, so those gates make the edges that the flops see.
* Cycle k has its ring edge at 1 ns + k*4 ns. The reference edge leads it by the offset of the cycle:
* 0 and 0 (pen low, frequency steps), then +1, -1, +5, -5, +30, -30 ps, then ten cycles without reference.
vref_src ref_src 0 dc 0 pwl(0 0
+ {1n-10p} 0 {1n+10p} {vdd} {3n-10p} {vdd} {3n+10p} 0
+ {5n-10p} 0 {5n+10p} {vdd} {7n-10p} {vdd} {7n+10p} 0
+ {9n-1p-10p} 0 {9n-1p+10p} {vdd} {11n-10p} {vdd} {11n+10p} 0
+ {13n+1p-10p} 0 {13n+1p+10p} {vdd} {15n-10p} {vdd} {15n+10p} 0
+ {17n-5p-10p} 0 {17n-5p+10p} {vdd} {19n-10p} {vdd} {19n+10p} 0
+ {21n+5p-10p} 0 {21n+5p+10p} {vdd} {23n-10p} {vdd} {23n+10p} 0
+ {25n-30p-10p} 0 {25n-30p+10p} {vdd} {27n-10p} {vdd} {27n+10p} 0
+ {29n+30p-10p} 0 {29n+30p+10p} {vdd} {31n-10p} {vdd} {31n+10p} 0)
rref ref_src ref 1k
Cw_ref ref 0 {0.15f*wire_scale}

* RING TAP
* Only the selected p3 edge of each reference cycle matters to fb, so p3 is a single 125 ps pulse.
vp3_src p3_src 0 dc 0 pulse(0 {vdd} {1n-10p} 20p 20p 105p 4n)
rp3 p3_src p3 1k
Cw_p3 p3 0 {0.15f*wire_scale}

* WINDOW
* 125 ps wide and centred on the fb edge at the detector, which lags p3 at its source by fb_lag.
* The 25 ps edges keep the window breakpoints apart from the reference breakpoints, where ngspice
* stopped with a time step too small.
vselb_src selb_src 0 dc {vdd} pulse({vdd} 0 {1n+fb_lag-62.5p-12.5p} 25p 25p 100p 4n)
rselb selb_src selb 1k
vwin_src win_src 0 dc 0 pulse(0 {vdd} {1n+fb_lag-62.5p-12.5p} 25p 25p 100p 4n)
rwin win_src win 1k
Cw_selb selb 0 {0.15f*wire_scale*inject_wire_scale}
Cw_win win 0 {0.15f*wire_scale*inject_wire_scale}

* DIVIDER FB GATE
Nfb_nand_na fb_nand win fb_mid 0 nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nfb_nand_nb fb_mid p3 0 0 nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nfb_nand_pa fb_nand p3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nfb_nand_pb fb_nand win vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nfb_inv_n fb fb_nand 0 0 nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nfb_inv_p fb fb_nand vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Cw_fb_nand fb_nand 0 {0.15f*wire_scale}
Cw_fb fb 0 {0.15f*wire_scale*inject_wire_scale}

* CONTROLLER LEVELS
vpen_src pen_src 0 dc 0 pwl(0 0 7n 0 7.1n {vdd})
rpen pen_src pen 1k
vfup_src fup_src 0 dc 0 pwl(0 0 0.2n 0 0.3n {vdd} 3n {vdd} 3.1n 0)
rfup fup_src fup 1k
vfdn_src fdn_src 0 dc 0 pwl(0 0 3n 0 3.1n {vdd} 7n {vdd} 7.1n 0)
rfdn fdn_src fdn 1k

* DEVICES UNDER TEST
xpfd ref fb selb pen fup fdn up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vbn vbp vctrl vdd 0 cp

* VCTRL HOLD
* Open during the transient, then 1 ohm for the static match.
vforce force 0 dc {vstart}
rforce force vctrl 1e15
.ic v(vctrl)={vstart}

.control
tran 1p 69.25n 0 1p
meas tran vctrl_end_v find v(vctrl) at=69.2n

* CYCLE STEPS
linearize v(vctrl) v(upb) v(dn) v(vdd)
let vsup = v(vdd)[0]
let vc = v(vctrl)
let fup_step = vc[3000] - vc[100]
let fdn_step = vc[7000] - vc[3000]
let dv_p1 = vc[11000] - vc[7000]
let dv_m1 = vc[15000] - vc[11000]
let dv_p5 = vc[19000] - vc[15000]
let dv_m5 = vc[23000] - vc[19000]
let dv_p30 = vc[27000] - vc[23000]
let dv_m30 = vc[31000] - vc[27000]
let lor_dv = vc[69200] - vc[31000]

* MINIMUM PULSES
* Pulse area over vdd on the gates of the two vctrl switches: dn in the +1 ps cycle, upb in the -1 ps cycle.
let dn_width = mean(v(dn)[8800,9300]) * 501 / vsup
let up_width = mean(vsup - v(upb)[12800,13300]) * 501 / vsup
let reset = (dn_width + up_width) / 2

* GAIN, OFFSET AND DEAD ZONE
* The dead zone is the width that a response of this gain, flat around zero, would need to give
* the change seen between -1 and +1 ps.
let gain = (5*dv_p5 - 5*dv_m5 + 30*dv_p30 - 30*dv_m30) / 1850
let gain_small = (dv_p1 - dv_m1) / 2
let offset = -(dv_p5 + dv_m5 + dv_p30 + dv_m30) / (4 * gain)
let deadzone = 2 * (1 - gain_small / gain)
if deadzone < 0
  let deadzone = 0
end

let gain_mv = gain * 1e3
let gain_small_mv = gain_small * 1e3
let fup_mv = fup_step * 1e3
let fdn_mv = fdn_step * 1e3
let lor_mv = abs(lor_dv) * 1e3
let p1_uv = dv_p1 * 1e6
let m1_uv = dv_m1 * 1e6
echo "reset_ps = $&reset"
echo "reset_up_ps = $&up_width"
echo "reset_dn_ps = $&dn_width"
echo "gain_mv_per_ps = $&gain_mv"
echo "gain_small_mv_per_ps = $&gain_small_mv"
echo "offset_ps = $&offset"
echo "deadzone_ps = $&deadzone"
echo "dv_p1_uv = $&p1_uv"
echo "dv_m1_uv = $&m1_uv"
echo "fup_step_mv = $&fup_mv"
echo "fdn_step_mv = $&fdn_mv"
echo "lor_dv_mv = $&lor_mv"

* STATIC MATCH
* Window open and pen low, so fup or fdn holds one switch on into the held vctrl.
set vsupply = $&vsup
set match_worst = 0
alter rforce = 1
alter vselb_src dc = 0
alter vwin_src dc = $vsupply
alter vpen_src dc = 0
foreach point 15 33 50
  alter vforce dc = 0.$point
  alter vfup_src dc = $vsupply
  alter vfdn_src dc = 0
  op
  let i_up = i(vforce)
  set i_up_value = $&i_up
  alter vfup_src dc = 0
  alter vfdn_src dc = $vsupply
  op
  let i_dn = -i(vforce)
  let match = 200 * ($i_up_value - i_dn) / ($i_up_value + i_dn)
  let i_up_ua = $i_up_value * 1e6
  let i_dn_ua = i_dn * 1e6
  echo "i_up_ua_$point = $&i_up_ua"
  echo "i_dn_ua_$point = $&i_dn_ua"
  echo "match_pct_$point = $&match"
  let match_abs = abs(match)
  if match_abs > $match_worst
    set match_worst = $&match_abs
  end
end
echo "match_pct = $match_worst"
.endc
.end
