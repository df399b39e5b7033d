pfd_cp: phase detector and charge pump at 250 MHz, pump biased by the bias block

.param vstart=0.33
.param fb_lag=16p
.param code=1 ; pump current code, icp 1 is the loop's default
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}

* SUPPLY
vdd vdd 0 {vdd}

* PUMP BIAS
* The bias block takes vctrl from the pump's own capacitor, as in the loop. Its ring outputs
* vbn and vbp are left unloaded because the pump current legs hang from the reference alone.
ven_src en_src 0 dc {vdd}
ren en_src en 1k
vpreset_src preset_src 0 dc 0
rpreset preset_src preset 1k
vicp0_src icp0_src 0 dc {bit0*vdd}
vicp1_src icp1_src 0 dc {bit1*vdd}
vicp2_src icp2_src 0 dc {bit2*vdd}
ricp0 icp0_src icp0 1k
ricp1 icp1_src icp1 1k
ricp2 icp2_src icp2 1k
xbias vctrl preset en icp0 icp1 icp2 vbn_ring vbp_ring vbn_cp vbp_cp vdd 0 bias
Cw_vbn_ring vbn_ring 0 {0.15f*wire_scale}
Cw_vbp_ring vbp_ring 0 {0.15f*wire_scale}

* REFERENCE
* ref and p3 enter the same NAND2 and inverter (the copy inside the detector and the divider gate
* below) through 1 kohm, so those gates make the edges that the flops see.
* Cycle k has its ring edge at 1 ns + k*4 ns. The reference edge leads it by +30, -30, +5, -5, +1
* and -1 ps, then comes on time for two cycles with pen low (frequency steps), then stops for ten.
vref_src ref_src 0 dc 0 pwl(0 0
+ {1n-30p-10p} 0 {1n-30p+10p} {vdd} {3n-10p} {vdd} {3n+10p} 0
+ {5n+30p-10p} 0 {5n+30p+10p} {vdd} {7n-10p} {vdd} {7n+10p} 0
+ {9n-5p-10p} 0 {9n-5p+10p} {vdd} {11n-10p} {vdd} {11n+10p} 0
+ {13n+5p-10p} 0 {13n+5p+10p} {vdd} {15n-10p} {vdd} {15n+10p} 0
+ {17n-1p-10p} 0 {17n-1p+10p} {vdd} {19n-10p} {vdd} {19n+10p} 0
+ {21n+1p-10p} 0 {21n+1p+10p} {vdd} {23n-10p} {vdd} {23n+10p} 0
+ {25n-10p} 0 {25n+10p} {vdd} {27n-10p} {vdd} {27n+10p} 0
+ {29n-10p} 0 {29n+10p} {vdd} {31n-10p} {vdd} {31n+10p} 0)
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
vpen_src pen_src 0 dc {vdd} pwl(0 {vdd} 23n {vdd} 23.1n 0 31n 0 31.1n {vdd})
rpen pen_src pen 1k
vfup_src fup_src 0 dc 0 pwl(0 0 23.2n 0 23.3n {vdd} 27n {vdd} 27.1n 0)
rfup fup_src fup 1k
vfdn_src fdn_src 0 dc 0 pwl(0 0 27n 0 27.1n {vdd} 31n {vdd} 31.1n 0)
rfdn fdn_src fdn 1k

* DEVICES UNDER TEST
xpfd ref fb selb pen fup fdn up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vbn_cp vbp_cp vctrl vdd 0 cp

* VCTRL HOLD
* Open during the transients, then 1 ohm for the static match.
vforce force 0 dc {vstart}
rforce force vctrl 1e15
.ic v(vctrl)={vstart}

.control
* CYCLE STEPS AT ICP 1
tran 1p 73.25n 0 1p
meas tran vctrl_end_v find v(vctrl) at=73.2n
linearize v(vctrl) v(upb) v(dn) v(vdd)
let vsup = v(vdd)[0]
let vc = v(vctrl)
let dv_p30 = vc[3000] - vc[100]
let dv_m30 = vc[7000] - vc[3000]
let dv_p5 = vc[11000] - vc[7000]
let dv_m5 = vc[15000] - vc[11000]
let dv_p1 = vc[19000] - vc[15000]
let dv_m1 = vc[23000] - vc[19000]
let fup_step = vc[27000] - vc[23000]
let fdn_step = vc[31000] - vc[27000]
let lor_dv = vc[73200] - vc[35000]

* MINIMUM PULSES
* Pulse area over vdd on the gates of the two vctrl switches: dn in the +1 ps cycle, upb in the -1 ps cycle.
let dn_width = mean(v(dn)[16800,17300]) * 501 / vsup
let up_width = mean(vsup - v(upb)[20800,21300]) * 501 / vsup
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

* GAIN AT EVERY CODE
* Each code runs the first two cycles alone (+30 and -30 ps), so its gain is the large-signal one.
* Code 1 is taken from the long run above with the same cycles.
set vsupply = $&vsup
let gain_code1 = (dv_p30 - dv_m30) / 60
set gain_code1 = "$&gain_code1"
setplot const
let gain_codes = vector(8)
let gain_codes[1] = $gain_code1
set codes_failed = 0
foreach value 0 2 3 4 5 6 7
  alterparam code = $value
  reset
  tran 1p 7.25n 0 1p
  let v_start = -1
  let v_mid = -1
  let v_end = -1
  meas tran v_start find v(vctrl) at=0.1n > /dev/null
  meas tran v_mid find v(vctrl) at=3n > /dev/null
  meas tran v_end find v(vctrl) at=7.2n > /dev/null
  if (v_start lt 0) or (v_mid lt 0) or (v_end lt 0)
    let failed = $codes_failed + 1
    set codes_failed = "$&failed"
  else
    let const.gain_codes[$value] = ((v_mid - v_start) - (v_end - v_mid)) / 60
  end
end
setplot const

* The pump law is geometric, about 1.24 a code, so each code's gain is printed against code 0's.
if $codes_failed eq 0
  foreach value 0 1 2 3 4 5 6 7
    let gain_k = gain_codes[$value] * 1e3
    echo "gain_mv_per_ps_icp$value = $&gain_k"
    let ratio_k = gain_codes[$value] / gain_codes[0]
    echo "gain_ratio_icp$value = $&ratio_k"
  end
else
  echo "ERROR: $codes_failed code runs did not reach their end"
end

* STATIC MATCH AT EVERY CODE
* Window closed and pen low, so both sources steer into the dump node, where the pump's servo
* matches them. A source held on vctrl alone would leave the servo nothing to balance. The
* source currents are read at the devices, at each held vctrl.
set match_worst = 0
alter rforce = 1
alter vselb_src dc = $vsupply
alter vwin_src dc = 0
alter vpen_src dc = 0
alter vfup_src dc = 0
alter vfdn_src dc = 0
foreach value 0 1 2 3 4 5 6 7
  let level = ($value - 2*floor($value/2)) * $vsupply
  alter vicp0_src dc = $&level
  let level = (floor($value/2) - 2*floor($value/4)) * $vsupply
  alter vicp1_src dc = $&level
  let level = floor($value/4) * $vsupply
  alter vicp2_src dc = $&level
  set match_code = 0
  foreach point 15 33 50
    alter vforce dc = 0.$point
    op
    let i_up = -@n.xcp.nsrc_p[ids]
    set i_up_value = $&i_up
    let i_dn = @n.xcp.nsrc_n[ids]
    let match = 200 * ($i_up_value - i_dn) / ($i_up_value + i_dn)
    let i_up_ua = $i_up_value * 1e6
    let i_dn_ua = i_dn * 1e6
    if $value eq 1
      echo "i_up_ua_$point = $&i_up_ua"
      echo "i_dn_ua_$point = $&i_dn_ua"
      echo "match_pct_$point = $&match"
    end
    if $point eq 33
      echo "i_up_ua_33_icp$value = $&i_up_ua"
      echo "i_dn_ua_33_icp$value = $&i_dn_ua"
    end
    let match_abs = abs(match)
    if match_abs gt $match_code
      set match_code = $&match_abs
    end
  end
  echo "match_pct_icp$value = $match_code"
  if $match_code gt $match_worst
    set match_worst = $match_code
  end
end
echo "match_pct = $match_worst"
.endc
.end
