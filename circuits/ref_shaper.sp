.subckt ref_shaper in inb out outb vbn vbp b0 b1 b2 b3 b4 vdd vss
* A copy of a ring stage with the ring's band and bias, so that the reference
* reaches the mux, the detector and the PFD with a ring-shaped edge. A fast
* reference edge injects a different charge than the ring edge it replaces,
* which moved the mux's neutral point several ps off the mid-supply crossing.
* Driven from the trim's unskewed pair, its outputs cross 9.2 ps apart, where
* p3 and n3 cross 4.2 ps apart (tt, band 11).

* STAGE
Xstage inb in out outb vbn vbp vdd vss ring_stage
Xband_out out b0 b1 b2 b3 b4 vdd vss band_bank
Xband_outb outb b0 b1 b2 b3 b4 vdd vss band_bank

* DUMMY TAPS
Nd_out_p vdd out vdd vdd pmos_lvt l=20n nfin=11 asej={11*0.9e-15} adej={11*0.9e-15} psej={11*66n} pdej={11*66n} ; mux main leg (8p, 7n) and div16 on p3
Nd_out_n vss out vss vss nmos_lvt l=20n nfin=9 asej={9*0.9e-15} adej={9*0.9e-15} psej={9*66n} pdej={9*66n} ; mux main leg (8p, 7n) and div16 on p3
Nd_outb_p vdd outb vdd vdd pmos_lvt l=20n nfin=11 asej={11*0.9e-15} adej={11*0.9e-15} psej={11*66n} pdej={11*66n} ; as out
Nd_outb_n vss outb vss vss nmos_lvt l=20n nfin=9 asej={9*0.9e-15} adej={9*0.9e-15} psej={9*66n} pdej={9*66n} ; as out
Cw_out out vss {0.15f*wire_scale*inject_wire_scale}
Cw_outb outb vss {0.15f*wire_scale*inject_wire_scale}
.ends ref_shaper
