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
* The dump node has no driver. Both currents flow into it between pulses, and since they are matched at
* vctrl it settles at vctrl, so the sources keep their drain voltage when they switch.
Cdump dump vss {300f*cap_scale}

* REPLICA
Nrep_src_p rep_p pgate vdd vdd pmos_rvt l=40n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; quarter of the p source, rvt as it is
Nrep_sw_p rep_x vss rep_p vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; quarter of a p switch, always on
Nrep_sw_n rep_x vdd rep_n vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; quarter of an n switch, always on
Nrep_src_n rep_n vbn vss vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; quarter of the n source

* SERVO
* pgate moves until the replica balances with rep_x at vctrl, which sets the up current equal to the
* down current at the present vctrl. The n and p halves take over from each other across 0.15 to 0.5 V.
* pgate rises as the pump current falls. The p source, its replica, the mirror and the p pair are
* rvt to keep the p pair out of triode at icp 0 and vctrl 0.15 V, where only that half can act.
Nsv_n pgate vctrl tail_n vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; n half, active at high vctrl
Nsd_n nmir rep_x tail_n vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; pair of Nsv_n
Nsv_p pgate vctrl tail_p vdd pmos_rvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; p half, active at low vctrl, rvt lifts tail_p for headroom at 0.15 V
Nsd_p nmir rep_x tail_p vdd pmos_rvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; pair of Nsv_p, rvt as it is
Ntail_n tail_n vbn vss vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; quarter of the pump current, scales with icp
Ntail_p tail_p vbp vdd vdd pmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; quarter of the pump current, scales with icp
Nfold_d nmir vbn vss vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; keeps the mirror on when only the p half conducts
Nfold_o pgate vbn vss vss nmos_lvt l=40n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; balances Nfold_d
Nmir_pd nmir nmir vdd vdd pmos_rvt l=40n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; rvt, near the p source current density, so nmir sits close to pgate
Nmir_po pgate nmir vdd vdd pmos_rvt l=40n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; mirror output, rvt as the diode
Cpgate pgate vdd {100f*cap_scale}

* LOOP CAPACITOR
Cint vctrl vss {4p*cap_scale}

* WIRES
Cw_vctrl vctrl vss {0.15f*wire_scale}
Cw_src_p src_p vss {0.15f*wire_scale}
Cw_src_n src_n vss {0.15f*wire_scale}
Cw_dump dump vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_rep_p rep_p vss {0.15f*wire_scale}
Cw_rep_x rep_x vss {0.15f*wire_scale}
Cw_rep_n rep_n vss {0.15f*wire_scale}
Cw_nmir nmir vss {0.15f*wire_scale}
Cw_tail_n tail_n vss {0.15f*wire_scale}
Cw_tail_p tail_p vss {0.15f*wire_scale}
.ends cp
