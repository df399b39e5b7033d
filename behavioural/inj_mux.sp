.subckt inj_mux inp inn ref refb sel selb outp outn vbn vbp vdd vss

* LOADS
* The dummy legs hold the ring input's load through the window, so only ref and refb
* change load with sel.
Cinp inp vss {ring_cap_in}
Cinn inn vss {ring_cap_in}
Cref ref vss {mux_cap_ref}
Crefb refb vss {mux_cap_ref}
Csel sel vss {mux_cap_sel}
Cselb selb vss {mux_cap_sel}
Coutp outp vss {ring_cap_out}
Coutn outn vss {ring_cap_out}
Cw_outp outp vss {0.15f*wire_scale*inject_wire_scale}
Cw_outn outn vss {0.15f*wire_scale*inject_wire_scale}

* SELECT
Bselect select vss v = 0.5 + 0.5*tanh((v(sel) - v(selb))/edge_knee)

* INJECTION LEG GATES ON THE REFERENCE
* Each capacitor's far plate follows its own node while the window is shut, so the leg
* gates load ref and refb only while sel is high.
Cleg_ref ref leg_ref {mux_cap_leg}
Cleg_refb refb leg_refb {mux_cap_leg}
Bleg_ref leg_ref vss v = v(ref,vss)*(1 - v(select))
Bleg_refb leg_refb vss v = v(refb,vss)*(1 - v(select))

* STARVING CURRENTS
Bup up vss v = ring_current_up*max(1 + ring_gain_up*(ring_vbp_mid - v(vbp)), 0.05)
Bdn dn vss v = ring_current_dn*max(1 + ring_gain_dn*(v(vbn) - ring_vbn_mid), 0.05)

* DRIVE
* Both sources reach the injection leg through equal pass gates, modelled as lags. The
* reference's lag is fitted apart, because it carries the shaper's edge rather than the
* ring's own. The legs of a side share one starving device, so a leg that switches alone
* can take most of the starved current.
Bring ring vss v = tanh((v(inp) - v(inn))/ring_leg_knee)
Bsource_ref source_ref vss v = tanh((v(ref) - v(refb))/ring_leg_knee)
Cring_lag ring_lag vss {model_cap}
Bring_lag vss ring_lag i = model_cap*(v(ring) - v(ring_lag))/mux_pass_lag
Cref_lag ref_lag vss {model_cap}
Bref_lag vss ref_lag i = model_cap*(v(source_ref) - v(ref_lag))/mux_ref_lag
Binject inject vss v = (1 - v(select))*v(ring_lag) + v(select)*v(ref_lag)
Bdown down vss v = tanh(((1 - mux_share)*max(v(ring), 0) + mux_share*max(v(inject), 0))/mux_leg_sat)
Bup_leg up_leg vss v = tanh(((1 - mux_share)*max(-v(ring), 0) + mux_share*max(-v(inject), 0))/mux_leg_sat)

* OUTPUTS
Bpullp vss outp i = v(up)*v(up_leg)*tanh((v(vdd) - v(outp))/edge_knee)
+ - v(dn)*v(down)*tanh((v(outp) - v(vss))/edge_knee)
Bpulln vss outn i = v(up)*v(down)*tanh((v(vdd) - v(outn))/edge_knee)
+ - v(dn)*v(up_leg)*tanh((v(outn) - v(vss))/edge_knee)

.ends inj_mux
