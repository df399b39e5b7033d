.subckt ring ref refb sel selb vbn vbp b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vdd vss
* CORE
Xmux p3 n3 ref refb sel selb p0 n0 vbn vbp vdd vss inj_mux
Xstage1 n0 p0 p1 n1 vbn vbp vdd vss ring_stage
Xstage2 p1 n1 p2 n2 vbn vbp vdd vss ring_stage
Xstage3 p2 n2 p3 n3 vbn vbp vdd vss ring_stage

* BANDS
Xband_p0 p0 b0 b1 b2 b3 b4 vdd vss band_bank
Xband_n0 n0 b0 b1 b2 b3 b4 vdd vss band_bank
Xband_p1 p1 b0 b1 b2 b3 b4 vdd vss band_bank
Xband_n1 n1 b0 b1 b2 b3 b4 vdd vss band_bank
Xband_p2 p2 b0 b1 b2 b3 b4 vdd vss band_bank
Xband_n2 n2 b0 b1 b2 b3 b4 vdd vss band_bank
Xband_p3 p3 b0 b1 b2 b3 b4 vdd vss band_bank
Xband_n3 n3 b0 b1 b2 b3 b4 vdd vss band_bank

* DUMMY TAPS
Ndn_p0 vss p0 vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; one tap unit, p0 has no reader
Ndp_p0 vdd p0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; one tap unit
Ndn_n0 vss n0 vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; one tap unit, n0 has no reader
Ndp_n0 vdd n0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; one tap unit
Cw_p0 p0 vss {0.3f*wire_scale}
Cw_n0 n0 vss {0.3f*wire_scale}
.ends ring
