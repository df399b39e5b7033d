.subckt trim_model in t0 t1 t2 t3 t4 t5 t6 out outb vdd vss

* LOADS
Cin in vss {6*fin_cap}
Cw_out out vss {0.15f*wire_scale*inject_wire_scale}
Cw_outb outb vss {0.15f*wire_scale*inject_wire_scale}

* CODE
Bhalf half vss v = (v(vdd) + v(vss))/2
Bcode code vss v = (v(t0) > v(half) ? 1 : 0) + 2*(v(t1) > v(half) ? 1 : 0)
+ + 4*(v(t2) > v(half) ? 1 : 0) + 8*(v(t3) > v(half) ? 1 : 0)
+ + 16*(v(t4) > v(half) ? 1 : 0) + 32*(v(t5) > v(half) ? 1 : 0)
+ + 64*(v(t6) > v(half) ? 1 : 0)

* DELAY RAMP
* The ramp keeps one slope for every code and the code widens its swing, so the step
* follows the trim bench's table exactly. At code 0 the ramp takes the delay less half
* of the output ramp, whose full swing lasts trim_edge/0.6.
Cramp ramp vss {model_cap}
Bdecide decide vss v = 0.5 + 0.5*tanh((v(in) - v(half))/edge_knee)
Bextra extra vss v = v(vdd,vss)*trim_table(v(code))/(2*(trim_delay - trim_edge/1.2))
Bramp vss ramp i = model_cap*v(vdd,vss)/(2*(trim_delay - trim_edge/1.2))
+ *tanh((v(vss) - v(extra) + (v(vdd,vss) + 2*v(extra))*v(decide) - v(ramp))/edge_knee)

* OUTPUT EDGE
Cedge edge vss {model_cap}
Bdecide_edge decide_edge vss v = 0.5 + 0.5*tanh((v(ramp) - v(half))/edge_knee)
Bedge vss edge i = model_cap*v(vdd,vss)*0.6/trim_edge
+ *tanh((v(vss) + v(vdd,vss)*v(decide_edge) - v(edge))/edge_knee)
Bout out vss v = v(edge,vss)
Boutb outb vss v = v(vdd,vss) - v(edge,vss)

.ends trim_model
