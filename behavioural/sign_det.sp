.subckt sign_det_model p n ref refb sel early valid vdd vss

* LOADS
Cp p vss {4*fin_cap}
Cn n vss {4*fin_cap}
Cref ref vss {4*fin_cap}
Crefb refb vss {4*fin_cap}
Cw_early early vss {0.15f*wire_scale}
Cw_valid valid vss {0.15f*wire_scale}

* BRIDGES
* Each pair is taken at its differential crossing, as the mux injects it.
Apair [%vd(p n) %vd(ref refb)] [p_d ref_d] to_crossing
Asel [sel] [sel_d] to_logic
Aout [early_d valid_d] [early valid] to_analog

* ARBITER
* The two input gates differ by the circuit's flip point, so early flips where the
* offset runs found it.
Aone one high
Ap p_d p_g ring_gate
Aref ref_d ref_g reference_gate
Aseen_p one p_g NULL disarm seen_p NULL flop
Aseen_ref one ref_g NULL disarm seen_ref seen_ref_n flop
Afirst seen_ref_n p_g NULL disarm ring_first NULL flop

* HOLD UNTIL THE NEXT WINDOW CLOSES
* Disarming lags the close by a gate so that the window's outcome is sampled
* before the flops clear.
Aclose sel_d closing fast_inv
Adisarm sel_d disarm slow_inv
Aboth [seen_p seen_ref] both gate_and
Aearly ring_first closing NULL NULL early_d NULL flop
Avalid both closing NULL NULL valid_d NULL flop

.model to_crossing adc_bridge(in_low=0 in_high=0 rise_delay={logic_delay} fall_delay={logic_delay})
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={logic_delay} fall_delay={logic_delay})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={logic_edge/0.6} t_fall={logic_edge/0.6})
.model high d_pullup(load=0)
.model ring_gate d_buffer(rise_delay={sign_ring_gate} fall_delay={sign_ring_gate})
.model reference_gate d_buffer(rise_delay={sign_ref_gate} fall_delay={sign_ref_gate})
.model flop d_dff(clk_delay={logic_delay} reset_delay={logic_delay} set_delay={logic_delay} rise_delay={logic_delay} fall_delay={logic_delay})
.model fast_inv d_inverter(rise_delay={logic_delay} fall_delay={logic_delay})
.model slow_inv d_inverter(rise_delay={3*logic_delay} fall_delay={3*logic_delay})
.model gate_and d_and(rise_delay={logic_delay} fall_delay={logic_delay})

.ends sign_det_model
