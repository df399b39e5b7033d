.subckt ref_shaper in inb out outb vbn vbp b0 b1 b2 b3 b4 vdd vss
* A starved stage with the ring's band and bias, so that the reference reaches the mux,
* the detector and the PFD with a ring-shaped edge. A fast reference edge injects a
* different charge than the ring edge it replaces, which moved the mux's neutral point
* several ps off the mid-supply crossing.

* BIAS TAP
* The stage switches on both reference edges. Hung straight on vbn and vbp, it kicked the
* ring's bias twice a reference period (a spur of -37 dBc at twice the reference rate).
* The tap passes only a filtered share of the kick to the ring. Its capacitors bring it to
* the ring line's gate capacitance, so the stage's own edges see the bias kick that a ring
* stage's edges see, which the pair skew below depends on.
Rtap_n vbn tap_n {100k*res_scale} ; about 2 ns with the tap capacitance, 0.2 ps left of a 2.5 ps period kick
Rtap_p vbp tap_p {100k*res_scale} ; as Rtap_n
Ntap_n vss tap_n vss vss nmos_lvt l=40n nfin=144 asej={144*0.9e-15} adej={144*0.9e-15} psej={144*66n} pdej={144*66n} ; with the two starving devices, the ring's eight on vbn
Ntap_p vdd tap_p vdd vdd pmos_lvt l=40n nfin=180 asej={180*0.9e-15} adej={180*0.9e-15} psej={180*66n} pdej={180*66n} ; with the two starving devices, the ring's eight on vbp

* STARVED INVERTERS
* The trim's pair arrives unskewed and with fast edges, where a ring stage gets its input's
* falling half first. Stronger p starving and a smaller p inverter make up for that, so the
* pair crosses like p3 and n3 (shaper bench, within 0.35 ps at the 4 GHz band of every corner).
Nstarve_p_out high_out tap_p vdd vdd pmos_lvt l=40n nfin=37 asej={37*0.9e-15} adej={37*0.9e-15} psej={37*66n} pdej={37*66n} ; 37 against the ring's 30 sets the pair skew
Ninvert_p_out out inb high_out vdd pmos_lvt l=20n nfin=12 asej={12*0.9e-15} adej={12*0.9e-15} psej={12*66n} pdej={12*66n} ; 12 against the ring's 15 keeps the skew match at ss
Ninvert_n_out out inb low_out vss nmos_lvt l=20n nfin=12 asej={12*0.9e-15} adej={12*0.9e-15} psej={12*66n} pdej={12*66n} ; as the ring stage
Nstarve_n_out low_out tap_n vss vss nmos_lvt l=40n nfin=24 asej={24*0.9e-15} adej={24*0.9e-15} psej={24*66n} pdej={24*66n} ; as the ring stage
Nstarve_p_outb high_outb tap_p vdd vdd pmos_lvt l=40n nfin=37 asej={37*0.9e-15} adej={37*0.9e-15} psej={37*66n} pdej={37*66n} ; as out side
Ninvert_p_outb outb in high_outb vdd pmos_lvt l=20n nfin=12 asej={12*0.9e-15} adej={12*0.9e-15} psej={12*66n} pdej={12*66n} ; as out side
Ninvert_n_outb outb in low_outb vss nmos_lvt l=20n nfin=12 asej={12*0.9e-15} adej={12*0.9e-15} psej={12*66n} pdej={12*66n} ; as out side
Nstarve_n_outb low_outb tap_n vss vss nmos_lvt l=40n nfin=24 asej={24*0.9e-15} adej={24*0.9e-15} psej={24*66n} pdej={24*66n} ; as out side

* CROSS-COUPLED PAIR
Nlatch_p_out out outb high_out vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; as the ring stage
Nlatch_n_out out outb low_out vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; as the ring stage
Nlatch_p_outb outb out high_outb vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; as the ring stage
Nlatch_n_outb outb out low_outb vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; as the ring stage

* BANDS
Xband_out out b0 b1 b2 b3 b4 vdd vss band_bank
Xband_outb outb b0 b1 b2 b3 b4 vdd vss band_bank

* DUMMY TAPS
Nd_out_p vdd out vdd vdd pmos_lvt l=20n nfin=11 asej={11*0.9e-15} adej={11*0.9e-15} psej={11*66n} pdej={11*66n} ; mux main leg (8p, 8n) and div16 on p3
Nd_out_n vss out vss vss nmos_lvt l=20n nfin=10 asej={10*0.9e-15} adej={10*0.9e-15} psej={10*66n} pdej={10*66n} ; mux main leg (8p, 8n) and div16 on p3
Nd_outb_p vdd outb vdd vdd pmos_lvt l=20n nfin=11 asej={11*0.9e-15} adej={11*0.9e-15} psej={11*66n} pdej={11*66n} ; as out
Nd_outb_n vss outb vss vss nmos_lvt l=20n nfin=10 asej={10*0.9e-15} adej={10*0.9e-15} psej={10*66n} pdej={10*66n} ; as out

* WIRE
Cw_out out vss {0.15f*wire_scale}
Cw_outb outb vss {0.15f*wire_scale}
Cw_route_out out vss {0.15f*wire_scale*inject_wire_scale}
Cw_route_outb outb vss {0.15f*wire_scale*inject_wire_scale}
Cw_high_out high_out vss {0.15f*wire_scale}
Cw_low_out low_out vss {0.15f*wire_scale}
Cw_high_outb high_outb vss {0.15f*wire_scale}
Cw_low_outb low_outb vss {0.15f*wire_scale}
Cw_tap_n tap_n vss {0.15f*wire_scale}
Cw_tap_p tap_p vss {0.15f*wire_scale}
.ends ref_shaper
