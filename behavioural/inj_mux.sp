.subckt inj_mux_model inp inn ref refb sel selb outp outn vbn vbp vdd vss

* LOADS
* The dummy legs hold the ring input's load through the window, so only ref and refb
* change load with sel.
Cinp inp vss {27*fin_cap} ; main and dummy leg gates, as a ring stage input
Cinn inn vss {27*fin_cap}
Csel sel vss {12*fin_cap} ; three 2-fin pass gates a side
Cselb selb vss {12*fin_cap}
Cw_outp outp vss {0.15f*wire_scale*inject_wire_scale}
Cw_outn outn vss {0.15f*wire_scale*inject_wire_scale}

* SELECT
Bselect select vss v = 0.5 + 0.5*tanh((v(sel) - v(selb))/edge_knee)

* INJECTION LEG GATES ON THE REFERENCE
* Each capacitor's far plate follows its own node while the window is shut, so the leg
* gates load ref and refb only while sel is high. When the window opens, the plates go to
* the levels that the leg gates held from p3 and n3 (low and high), which ref and refb
* also have then, so opening the window does not kick the pair.
Cleg_ref ref leg_ref {11*fin_cap} ; 7 p and 4 n fins
Cleg_refb refb leg_refb {11*fin_cap}
Bleg_ref leg_ref vss v = v(ref,vss)*(1 - v(select))
Bleg_refb leg_refb vss v = v(refb,vss)*(1 - v(select)) + v(vdd,vss)*v(select)

* STARVING CURRENTS
Bup up vss v = ring_current*ring_up_share(v(vbp,vss))
Bdn dn vss v = ring_current*ring_dn_share(v(vbn,vss))

* BLEND
* Inside the window the stage is driven by the ring's and the reference's differences,
* weighted by 1 - mux_share and mux_share, so the output follows a weighted mean of the
* two crossings. Each source arrives through a lag, and the two lags differ by where the
* injection moves the ring by nothing.
Bring ring vss v = v(inp) - v(inn)
Bsource_ref source_ref vss v = v(ref) - v(refb)
Cring_lag ring_lag vss {model_cap}
Bring_lag vss ring_lag i = model_cap*(v(ring) - v(ring_lag))/mux_ring_lag
Cref_lag ref_lag vss {model_cap}
Bref_lag vss ref_lag i = model_cap*(v(source_ref) - v(ref_lag))/mux_ref_lag
Bdrive drive vss v = tanh(((1 - mux_share*v(select))*v(ring_lag) + mux_share*v(select)*v(ref_lag))/ring_leg_knee)

* OUTPUTS
Bpullp vss outp i = v(up)*max(-v(drive), 0)*tanh((v(vdd) - v(outp))/edge_knee)
+ - v(dn)*max(v(drive), 0)*tanh((v(outp) - v(vss))/edge_knee)
Bpulln vss outn i = v(up)*max(v(drive), 0)*tanh((v(vdd) - v(outn))/edge_knee)
+ - v(dn)*max(-v(drive), 0)*tanh((v(outn) - v(vss))/edge_knee)

.ends inj_mux_model
