.subckt inj_mux inp inn ref refb sel selb outp outn vbn vbp vdd vss
* STARVING
Nsp_p hp vbp vdd vdd pmos_lvt l=40n nfin=30 asej={30*0.9e-15} adej={30*0.9e-15} psej={30*66n} pdej={30*66n} ; same as ring_stage
Nsn_p lp vbn vss vss nmos_lvt l=40n nfin=24 asej={24*0.9e-15} adej={24*0.9e-15} psej={24*66n} pdej={24*66n} ; same as ring_stage
Nsp_n hn vbp vdd vdd pmos_lvt l=40n nfin=30 asej={30*0.9e-15} adej={30*0.9e-15} psej={30*66n} pdej={30*66n} ; same as ring_stage
Nsn_n ln vbn vss vss nmos_lvt l=40n nfin=24 asej={24*0.9e-15} adej={24*0.9e-15} psej={24*66n} pdej={24*66n} ; same as ring_stage

* MAIN LEGS
Nmp_p outp inp hp vdd pmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; 8 of the stage's 15 p-fins
Nmn_p outp inp lp vss nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; 8 of the stage's 12 n-fins
Nmp_n outn inn hn vdd pmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; as outp side
Nmn_n outn inn ln vss nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; as outp side

* INJECTION LEGS
* The reference reaches the mux with the ring's own edge, so S_c follows the fin share.
* An n-fin moves S_c about twice as much as a p-fin (0.055 against 0.025 at tt).
Njp_p outp gp hp vdd pmos_lvt l=20n nfin=7 asej={7*0.9e-15} adej={7*0.9e-15} psej={7*66n} pdej={7*66n} ; 7 of 15 p-fins, with 4 n-fins S_c 0.39 to 0.40 for small steps
Njn_p outp gp lp vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 of 12 n-fins: 5 gave S_c up to 0.51 at ff, over the 1/10 bandwidth
Njp_n outn gn hn vdd pmos_lvt l=20n nfin=7 asej={7*0.9e-15} adej={7*0.9e-15} psej={7*66n} pdej={7*66n} ; as outp side
Njn_n outn gn ln vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; as outp side

* INJECTION SELECT
* Both sources of a leg pass through equal gates, so the leg's delay is the same
* whichever one drives it and the cycle length does not depend on sel.
Nrn_p gp selb inp vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins drive the leg's gates in about 3 ps
Nrp_p gp sel inp vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; pairs with Nrn_p
Nfn_p gp sel ref vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; same as the ring path
Nfp_p gp selb ref vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; same as the ring path
Nrn_n gn selb inn vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as outp side
Nrp_n gn sel inn vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as outp side
Nfn_n gn sel refb vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as outp side
Nfp_n gn selb refb vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as outp side

* DUMMY LEGS
* In the window the injection leg's gates leave the ring input, which ran that cycle's
* edge 3.4 ps early. A dummy leg takes their place on the ring input while sel is high.
* Outside the window a clamp holds each dummy gate at the level its ring input has when
* the window opens (p3 low, n3 high), so the gate never floats and opening the gate
* draws no charge from the ring.
Ndn_p dgp sel inp vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; copy of Nrn_p, on in the window
Ndp_p dgp selb inp vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; copy of Nrp_p
Ndc_p dgp selb vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; holds the dummy gate at inp's level when the window opens
Ndlp_p dop dgp vdd vdd pmos_lvt l=20n nfin=7 asej={7*0.9e-15} adej={7*0.9e-15} psej={7*66n} pdej={7*66n} ; gate of Njp_p
Ndln_p dop dgp vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; gate of Njn_p
Ndn_n dgn sel inn vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as outp side
Ndp_n dgn selb inn vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as outp side
Ndc_n dgn sel vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; holds the dummy gate at inn's level when the window opens
Ndlp_n don dgn vdd vdd pmos_lvt l=20n nfin=7 asej={7*0.9e-15} adej={7*0.9e-15} psej={7*66n} pdej={7*66n} ; as outp side
Ndln_n don dgn vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; as outp side

* CROSS-COUPLED PAIR
Nlp_p outp outn hp vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; same as ring_stage
Nln_p outp outn lp vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; same as ring_stage
Nlp_n outn outp hn vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; same as ring_stage
Nln_n outn outp ln vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; same as ring_stage

* WIRE
Cw_outp outp vss {0.15f*wire_scale*inject_wire_scale}
Cw_outn outn vss {0.15f*wire_scale*inject_wire_scale}
Cw_hp hp vss {0.15f*wire_scale*inject_wire_scale}
Cw_lp lp vss {0.15f*wire_scale*inject_wire_scale}
Cw_hn hn vss {0.15f*wire_scale*inject_wire_scale}
Cw_ln ln vss {0.15f*wire_scale*inject_wire_scale}
Cw_gp gp vss {0.15f*wire_scale*inject_wire_scale}
Cw_gn gn vss {0.15f*wire_scale*inject_wire_scale}
Cw_dgp dgp vss {0.15f*wire_scale*inject_wire_scale}
Cw_dgn dgn vss {0.15f*wire_scale*inject_wire_scale}
Cw_dop dop vss {0.15f*wire_scale*inject_wire_scale}
Cw_don don vss {0.15f*wire_scale*inject_wire_scale}
.ends inj_mux
