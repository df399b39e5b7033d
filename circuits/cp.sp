.subckt cp up upb dn dnb vbn vbp vctrl vdd vss

* CURRENT SOURCES
Nsrc_n src_n vbn vss vss nmos_lvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; copy of the bias replica, 30 uA at full code
Nsrc_p src_p pgate vdd vdd pmos_rvt l=40n nfin=12 asej={12*0.9e-15} adej={12*0.9e-15} psej={12*66n} pdej={12*66n} ; rvt keeps pgate low for the servo at icp 0, 12 fins still match at ss, full code and vctrl 0.5 V

* STEERING SWITCHES
Nsw_up vctrl upb src_p vdd pmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; 8 fins: small drop at vctrl 0.5 V
Nsw_up_dump dump up src_p vdd pmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; same as the vctrl switch
Nsw_dn vctrl dn src_n vss nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; 8 fins: small drop at vctrl 0.15 V
Nsw_dn_dump dump dnb src_n vss nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; same as the vctrl switch

* DUMP
* Between pulses both currents flow into the dump node, and the servo below holds it at vctrl
* by moving the p source, so the pump's own sources are matched at the point they work at. A
* replica match left them 30 to 60% apart with 10 mV of threshold offset on each device, and
* the undriven dump node then ran to a rail and kicked vctrl on every pulse.
Cdump dump vss {300f*cap_scale} ; 1 mV of swing in a 28 ps pulse at 12 uA

* SERVO
* pgate moves until the dump node sits at vctrl. The n and p halves take over from each other
* across 0.15 to 0.5 V. pgate rises as the pump current falls. The p source, the mirror and the p
* pair are rvt to keep the p pair out of triode at icp 0 and vctrl 0.15 V, where only that half can act.
Nsv_n pgate vctrl tail_n vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; n half, active at high vctrl
Nsd_n nmir dump tail_n vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; pair of Nsv_n
Nsv_p pgate vctrl tail_p vdd pmos_rvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; p half, active at low vctrl, rvt lifts tail_p for headroom at 0.15 V
Nsd_p nmir dump tail_p vdd pmos_rvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; pair of Nsv_p, rvt as it is
Ntail_n tail_n vbn vss vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; quarter of the pump current, scales with icp
Ntail_p tail_p vbp vdd vdd pmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; quarter of the pump current, scales with icp
Nfold_d nmir vbn vss vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; keeps the mirror on when only the p half conducts
Nfold_o pgate vbn vss vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; balances Nfold_d
Nmir_pd nmir nmir vdd vdd pmos_rvt l=40n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; rvt, near the p source current density, so nmir sits close to pgate
Nmir_po pgate nmir vdd vdd pmos_rvt l=40n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; mirror output, rvt as the diode
* The dump node integrates the current difference, so pgate carries a zero to keep the loop stable.
Rzero pgate pzero {20k*res_scale} ; zero below the loop's crossing at every icp
Cpgate pzero vdd {500f*cap_scale}

* LOOP CAPACITOR
Cint vctrl vss {4p*cap_scale}

* WIRES
Cw_vctrl vctrl vss {0.15f*wire_scale}
Cw_src_p src_p vss {0.15f*wire_scale}
Cw_src_n src_n vss {0.15f*wire_scale}
Cw_dump dump vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_pzero pzero vss {0.15f*wire_scale}
Cw_nmir nmir vss {0.15f*wire_scale}
Cw_tail_n tail_n vss {0.15f*wire_scale}
Cw_tail_p tail_p vss {0.15f*wire_scale}
.ends cp
