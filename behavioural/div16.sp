.subckt div16_model p3 n3 p1 n1 align inj_en sel selb win winb fb div q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* LOADS
Cp3 p3 vss {4*fin_cap} ; fb gate
Cn3 n3 vss {3*fin_cap} ; counter clock inverter
Cp1 p1 vss {8*fin_cap}
Cn1 n1 vss {8*fin_cap}
Cw_sel sel vss {0.15f*wire_scale*inject_wire_scale}
Cw_selb selb vss {0.15f*wire_scale*inject_wire_scale}
Cw_win win vss {0.15f*wire_scale*inject_wire_scale}
Cw_winb winb vss {0.15f*wire_scale*inject_wire_scale}
Cw_fb fb vss {0.15f*wire_scale*inject_wire_scale}
Cw_div div vss {0.15f*wire_scale}
Cw_q0 q0 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_q4 q4 vss {0.15f*wire_scale}
Cw_q5 q5 vss {0.15f*wire_scale}
Cw_q6 q6 vss {0.15f*wire_scale}
Cw_q7 q7 vss {0.15f*wire_scale}

* BRIDGES
Ain [n3 p1 n1 align inj_en] [n3_d p1_d n1_d align_d inj_d] to_logic
Aout [sel_d selb_d win_d winb_d q7_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d win_d]
+ [sel selb win winb div q0 q1 q2 q3 q4 q5 q6 q7 window_level] to_analog

* JOHNSON COUNTER
* Clocked by n3, half a period away from the selected p3 edge, and cleared by align.
Aq0 q7_n n3_d NULL align_d q0_d q0_n count_flop
Aq1 q0_d n3_d NULL align_d q1_d q1_n count_flop
Aq2 q1_d n3_d NULL align_d q2_d q2_n count_flop
Aq3 q2_d n3_d NULL align_d q3_d q3_n count_flop
Aq4 q3_d n3_d NULL align_d q4_d q4_n count_flop
Aq5 q4_d n3_d NULL align_d q5_d q5_n count_flop
Aq6 q5_d n3_d NULL align_d q6_d q6_n count_flop
Aq7 q6_d n3_d NULL align_d q7_d q7_n count_flop

* RETIMED WINDOW
* State 15 (q7 high, q6 low) is decoded, as in the circuit, so the first selected p3 edge is
* about sixteen periods after align is released. The enables change on n1 rising, the
* window opens as p1 rises and closes as n1 rises.
Adecode [q7_d q6_n] decode gate_and
Adecode_sel [q7_d q6_n inj_d] decode_sel gate_and
Aenable_win decode n1_d NULL align_d enable_win NULL count_flop
Aenable_sel decode_sel n1_d NULL align_d enable_sel NULL count_flop
An1_n n1_d n1_n gate_inv
Awin [enable_win n1_n] win_d gate_and
Awinb [enable_win p1_d] winb_d gate_nand
Asel [enable_sel n1_n] sel_d gate_and
Aselb [enable_sel p1_d] selb_d gate_nand

* FEEDBACK GATE
* fb is made in the analog domain, like the replica gate in the pfd, so the
* two pfd inputs see the same kind of delay.
Bhalf half vss v = (v(vdd) + v(vss))/2
Bgate gate vss v = (0.5 + 0.5*tanh((v(p3) - v(half))/edge_knee))*v(window_level,vss)/v(vdd,vss)
Cramp ramp vss {model_cap}
Bramp vss ramp i = model_cap*v(vdd,vss)/(2*(div_fb_gate - logic_edge/2))
+ *tanh((v(vss) + v(vdd,vss)*v(gate) - v(ramp))/edge_knee)
Cedge edge vss {model_cap}
Bdecide_edge decide_edge vss v = 0.5 + 0.5*tanh((v(ramp) - v(half))/edge_knee)
Bedge vss edge i = model_cap*v(vdd,vss)/logic_edge
+ *tanh((v(vss) + v(vdd,vss)*v(decide_edge) - v(edge))/edge_knee)
Bfb fb vss v = v(edge,vss)

.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={logic_delay} fall_delay={logic_delay})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={logic_edge/0.6} t_fall={logic_edge/0.6})
.model count_flop d_dff(clk_delay={logic_delay} reset_delay={logic_delay} set_delay={logic_delay}
+ rise_delay={logic_delay} fall_delay={logic_delay})
.model gate_and d_and(rise_delay={logic_delay} fall_delay={logic_delay})
.model gate_nand d_nand(rise_delay={logic_delay} fall_delay={logic_delay})
.model gate_inv d_inverter(rise_delay={logic_delay} fall_delay={logic_delay})

.ends div16_model
