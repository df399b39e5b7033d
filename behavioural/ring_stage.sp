.subckt ring_stage inp inn outp outn vbn vbp vdd vss

* LOADS
Cinp inp vss {ring_cap_in}
Cinn inn vss {ring_cap_in}
Coutp outp vss {ring_cap_out}
Coutn outn vss {ring_cap_out}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}

* STARVING CURRENTS
Bup up vss v = ring_current_up*max(1 + ring_gain_up*(ring_vbp_mid - v(vbp)), 0.05)
Bdn dn vss v = ring_current_dn*max(1 + ring_gain_dn*(v(vbn) - ring_vbn_mid), 0.05)

* DRIVE
* The drive follows the input difference through a wide knee, as a leg does while its input
* is still moving, so a slow input edge gives a later output than a fast one.
Bdrive drive vss v = tanh((v(inp) - v(inn))/ring_leg_knee)

* OUTPUTS
Bpullp vss outp i = v(up)*max(-v(drive), 0)*tanh((v(vdd) - v(outp))/edge_knee)
+ - v(dn)*max(v(drive), 0)*tanh((v(outp) - v(vss))/edge_knee)
Bpulln vss outn i = v(up)*max(v(drive), 0)*tanh((v(vdd) - v(outn))/edge_knee)
+ - v(dn)*max(-v(drive), 0)*tanh((v(outn) - v(vss))/edge_knee)

.ends ring_stage
