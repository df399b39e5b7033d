.subckt ref_shaper_model in inb out outb vbn vbp b0 b1 b2 b3 b4 vdd vss

* STAGE
Xstage inb in out outb vbn vbp vdd vss ring_stage_model
Xband_out out b0 b1 b2 b3 b4 vdd vss band_bank_model
Xband_outb outb b0 b1 b2 b3 b4 vdd vss band_bank_model

* DUMMY TAPS
Cdummy_out out vss {21*fin_cap} ; mux main leg (8 p, 8 n) and div16 on p3
Cdummy_outb outb vss {21*fin_cap}
Cw_out out vss {0.15f*wire_scale*inject_wire_scale}
Cw_outb outb vss {0.15f*wire_scale*inject_wire_scale}

.ends ref_shaper_model
