.subckt bias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd vss
* ENABLE
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; drives static clamps only
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; drives static clamps only

* REFERENCE
Nref_n1 g1 g1 vss vss nmos_lvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; unit diode, 4.1 uA at tt
Nref_n2 pg g1 s2 vss nmos_lvt l=40n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; 4 times the diode
Rref s2 vss {14.5k*res_scale}
Nref_p1 g1 pg vdd vdd pmos_lvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 1:1 mirror
Nref_p2 pg pg vdd vdd pmos_lvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 1:1 mirror

* START-UP
* Rstart hangs from en rather than vdd, so the kick device is off with the block.
Rstart en su {1e6*res_scale}
Nstart su g1 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; outpulls Rstart once g1 is up
Nkick pg su g1 vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; a few uA leaves the zero-current state
Noff_g1 g1 enb vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; static clamp
Noff_pg pg en vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; static clamp

* RING BIAS
Nfix vbp g1 vss vss nmos_lvt l=40n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; 1.5 units set the slow end of the fine range
* The tuning current is a throttled copy of the reference rather than vctrl over a
* resistor, so the fine range stays a similar share of the band at every corner.
Ntune_leg vbp g1 sv vss nmos_lvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; caps the tuning current near 70% of Nfix
Ntune sv vctrl xv vss nmos_slvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; slvt opens the leg from vctrl = 0.15 V
Ntune_en xv en vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; a few mV at full tune current
* The two diodes are rvt while the ring's starving devices are lvt. The copy gain
* then falls as temperature rises, against the reference's rise, which keeps the
* starving depth steadier and narrows the spread of K_s between ss and ff.
Nbias_p vbp vbp vdd vdd pmos_rvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; rvt diode for the p starving devices
Nbias_m vbn vbp vdd vdd pmos_lvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; lvt, carries the p current to the n side
Nbias_n vbn vbn vss vss nmos_rvt l=40n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; rvt diode for the n starving devices
Noff_vbp vbp en vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; static clamp
Noff_vbn vbn enb vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; static clamp

* PUMP CURRENT
Nleg vbp_cp g1 vss vss nmos_lvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; the unit that is always on
Nleg0 c0 g1 vss vss nmos_lvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 1 unit
Nleg1 c1 g1 vss vss nmos_lvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 2 units
Nleg2 c2 g1 vss vss nmos_lvt l=40n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; 4 units
Nsel0 vbp_cp icp0 c0 vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; a few mV at one unit
Nsel1 vbp_cp icp1 c1 vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; scaled with its leg
Nsel2 vbp_cp icp2 c2 vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; scaled with its leg
Ncp_p vbp_cp vbp_cp vdd vdd pmos_lvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; replica of the pump's p source
Ncp_m vbn_cp vbp_cp vdd vdd pmos_lvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; replica of the pump's p source
Ncp_n vbn_cp vbn_cp vss vss nmos_lvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; replica of the pump's n source
Noff_cpp vbp_cp en vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; static clamp
Noff_cpn vbn_cp enb vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; static clamp

* PRESET
Rtop vdd pm {5.3k*res_scale}
Rbot pm xp {4.1k*res_scale}
Npre_en xp preset vss vss nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; about 0.6 kohm, counted in the divider
Npre vctrl preset pm vss nmos_lvt l=20n nfin=12 asej={12*0.9e-15} adej={12*0.9e-15} psej={12*66n} pdej={12*66n} ; 4 pF from 0 V comes within 3 mV in 60 ns

* WIRE
Cw_enb enb vss {0.15f*wire_scale}
Cw_g1 g1 vss {0.15f*wire_scale}
Cw_pg pg vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_su su vss {0.15f*wire_scale}
Cw_sv sv vss {0.15f*wire_scale}
Cw_xv xv vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_c0 c0 vss {0.15f*wire_scale}
Cw_c1 c1 vss {0.15f*wire_scale}
Cw_c2 c2 vss {0.15f*wire_scale}
Cw_vbp_cp vbp_cp vss {0.15f*wire_scale}
Cw_vbn_cp vbn_cp vss {0.15f*wire_scale}
Cw_pm pm vss {0.15f*wire_scale}
Cw_xp xp vss {0.15f*wire_scale}
.ends bias
