.subckt ref_buf_model ref_in ref_pfd ref_trim ref_clk vdd vss

* LOADS
Cw_ref_in ref_in vss {1f*wire_scale}
Cin ref_in vss {8*fin_cap}
Cw_ref_pfd ref_pfd vss {0.15f*wire_scale}
Cw_ref_trim ref_trim vss {0.15f*wire_scale}
Cw_ref_clk ref_clk vss {0.15f*wire_scale}

* DELAY RAMP
Bhalf half vss v = (v(vdd) + v(vss))/2
Cramp ramp vss {model_cap}
Bdecide decide vss v = 0.5 + 0.5*tanh((v(ref_in) - v(half))/edge_knee)
Bramp vss ramp i = model_cap*v(vdd,vss)/(2*(refbuf_delay - refbuf_edge/1.2))
+ *tanh((v(vss) + v(vdd,vss)*v(decide) - v(ramp))/edge_knee)

* OUTPUT EDGE
Cedge edge vss {model_cap}
Bdecide_edge decide_edge vss v = 0.5 + 0.5*tanh((v(ramp) - v(half))/edge_knee)
Bedge vss edge i = model_cap*v(vdd,vss)*0.6/refbuf_edge
+ *tanh((v(vss) + v(vdd,vss)*v(decide_edge) - v(edge))/edge_knee)

* BRANCHES
Bref_pfd ref_pfd vss v = v(edge,vss)
Bref_trim ref_trim vss v = v(edge,vss)
Bref_clk ref_clk vss v = v(edge,vss)

.ends ref_buf_model
