.subckt pfd_model ref fb selb pen fup fdn up upb dn dnb vdd vss

* LOADS
Cref ref vss {4*fin_cap}
Cfb fb vss {4*fin_cap}
Cselb selb vss {4*fin_cap}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}

* REPLICA OF THE FB GATE
Bhalf half vss v = (v(vdd) + v(vss))/2
Bgate gate vss v = 0.5 + 0.5*tanh((v(ref) - v(half))/edge_knee)
Cramp ramp vss {model_cap}
Bramp vss ramp i = model_cap*v(vdd,vss)/(2*(pfd_ref_gate - logic_edge/2))
+ *tanh((v(vss) + v(vdd,vss)*v(gate) - v(ramp))/edge_knee)
Cedge edge vss {model_cap}
Bdecide_edge decide_edge vss v = 0.5 + 0.5*tanh((v(ramp) - v(half))/edge_knee)
Bedge vss edge i = model_cap*v(vdd,vss)/logic_edge
+ *tanh((v(vss) + v(vdd,vss)*v(decide_edge) - v(edge))/edge_knee)

* LEVELS
* Inside the window ref and fb rise once and stay high until it closes, so
* the detector acts on levels and keeps its timing free of any sampling.
Bref_high ref_high vss v = 0.5 + 0.5*tanh((v(edge) - v(half))/edge_knee)
Bfb_high fb_high vss v = 0.5 + 0.5*tanh((v(fb) - v(half))/edge_knee)
Bopen open vss v = 0.5 - 0.5*tanh((v(selb) - v(half))/edge_knee)
Benable enable vss v = v(open)*(0.5 + 0.5*tanh((v(pen) - v(half))/edge_knee))
Bup_step up_step vss v = v(open)*(0.5 + 0.5*tanh((v(fup) - v(half))/edge_knee))
Bdn_step dn_step vss v = v(open)*(0.5 + 0.5*tanh((v(fdn) - v(half))/edge_knee))

* DETECTOR
Cup_state up_state vss {model_cap}
Cdn_state dn_state vss {model_cap}
Cdone done vss {model_cap}
Bup_high up_high vss v = 0.5 + 0.5*tanh((v(up_state) - v(half))/edge_knee)
Bdn_high dn_high vss v = 0.5 + 0.5*tanh((v(dn_state) - v(half))/edge_knee)
Bdone_high done_high vss v = 0.5 + 0.5*tanh((v(done) - v(half))/edge_knee)
Bup_state vss up_state i = model_cap*v(vdd,vss)/logic_edge
+ *(v(ref_high)*(1 - v(done_high))*v(enable)*tanh((v(vdd) - v(up_state))/edge_knee)
+ - (1 - (1 - v(done_high))*v(enable))*tanh((v(up_state) - v(vss))/edge_knee))
Bdn_state vss dn_state i = model_cap*v(vdd,vss)/logic_edge
+ *(v(fb_high)*(1 - v(done_high))*v(enable)*tanh((v(vdd) - v(dn_state))/edge_knee)
+ - (1 - (1 - v(done_high))*v(enable))*tanh((v(dn_state) - v(vss))/edge_knee))

* RESET
* done is timed so that the later of the two pulses lasts pfd_reset_delay
* between mid-supply crossings. It clears when the window closes.
Bdone vss done i = model_cap*v(vdd,vss)/(2*(pfd_reset_delay - logic_edge/2))
+ *v(up_high)*v(dn_high)*tanh((v(vdd) - v(done))/edge_knee)
+ - model_cap*v(vdd,vss)/logic_edge*(1 - v(enable))*tanh((v(done) - v(vss))/edge_knee)

* OUTPUTS
Bup up vss v = max(v(up_state,vss), v(vdd,vss)*v(up_step))
Bupb upb vss v = v(vdd,vss) - v(up,vss)
Bdn dn vss v = max(v(dn_state,vss), v(vdd,vss)*v(dn_step))
Bdnb dnb vss v = v(vdd,vss) - v(dn,vss)

.ends pfd_model
