.subckt ring_stage inp inn outp outn vbn vbp vdd vss
* STARVED INVERTERS
Nsp_p hp vbp vdd vdd pmos_lvt l=40n nfin=30 asej={30*0.9e-15} adej={30*0.9e-15} psej={30*66n} pdej={30*66n} ; twice the inverter, 40n for flicker
Nip_p outp inp hp vdd pmos_lvt l=20n nfin=15 asej={15*0.9e-15} adej={15*0.9e-15} psej={15*66n} pdej={15*66n} ; 20n: at 40n the inverter is 40% slower, too slow for the fast band
Nin_p outp inp lp vss nmos_lvt l=20n nfin=12 asej={12*0.9e-15} adej={12*0.9e-15} psej={12*66n} pdej={12*66n} ; 12 n to 15 p balances the edges
Nsn_p lp vbn vss vss nmos_lvt l=40n nfin=24 asej={24*0.9e-15} adej={24*0.9e-15} psej={24*66n} pdej={24*66n} ; twice the inverter, 40n for flicker
Nsp_n hn vbp vdd vdd pmos_lvt l=40n nfin=30 asej={30*0.9e-15} adej={30*0.9e-15} psej={30*66n} pdej={30*66n} ; as outp side
Nip_n outn inn hn vdd pmos_lvt l=20n nfin=15 asej={15*0.9e-15} adej={15*0.9e-15} psej={15*66n} pdej={15*66n} ; as outp side
Nin_n outn inn ln vss nmos_lvt l=20n nfin=12 asej={12*0.9e-15} adej={12*0.9e-15} psej={12*66n} pdej={12*66n} ; as outp side
Nsn_n ln vbn vss vss nmos_lvt l=40n nfin=24 asej={24*0.9e-15} adej={24*0.9e-15} psej={24*66n} pdej={24*66n} ; as outp side

* CROSS-COUPLED PAIR
* The pair sits on the starved nodes, not on the rails. On the rails it gains on
* the starved inverters as vdd rises, which took K_s at ff below -0.7.
Nlp_p outp outn hp vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; a quarter of the inverter
Nln_p outp outn lp vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; a quarter of the inverter
Nlp_n outn outp hn vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; as outp side
Nln_n outn outp ln vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; as outp side

* WIRE
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_hp hp vss {0.15f*wire_scale}
Cw_lp lp vss {0.15f*wire_scale}
Cw_hn hn vss {0.15f*wire_scale}
Cw_ln ln vss {0.15f*wire_scale}
.ends ring_stage
