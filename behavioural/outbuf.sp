.subckt outbuf_model inp inn out vdd vss

* LOADS
Cinp inp vss {8*fin_cap}
Cinn inn vss {8*fin_cap}
Cw_out out vss {1f*wire_scale}

* DELAY RAMP
Bhalf half vss v = (v(vdd) + v(vss))/2
Cramp ramp vss {model_cap}
Bdecide decide vss v = 0.5 + 0.5*tanh((v(inp) - v(inn))/edge_knee)
Bramp vss ramp i = model_cap*v(vdd,vss)/(2*(outbuf_delay - outbuf_edge/1.2))
+ *tanh((v(vss) + v(vdd,vss)*v(decide) - v(ramp))/edge_knee)

* OUTPUT EDGE
Cedge edge vss {model_cap}
Bdecide_edge decide_edge vss v = 0.5 + 0.5*tanh((v(ramp) - v(half))/edge_knee)
Bedge vss edge i = model_cap*v(vdd,vss)*0.6/outbuf_edge
+ *tanh((v(vss) + v(vdd,vss)*v(decide_edge) - v(edge))/edge_knee)
Bout out vss v = v(edge,vss)

.ends outbuf_model
