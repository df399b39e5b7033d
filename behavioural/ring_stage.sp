.subckt ring_stage_model inp inn outp outn vbn vbp vdd vss

* LOADS
Cinp inp vss {27*fin_cap} ; 15 p and 12 n gate fins
Cinn inn vss {27*fin_cap}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}

* STARVING CURRENTS
* Each follows the ring bench's tuning curve through its own bias line, and both fall to
* zero with the bias, as when en is low.
Bup up vss v = ring_current*ring_up_share(v(vbp,vss))
Bdn dn vss v = ring_current*ring_dn_share(v(vbn,vss))

* DRIVE
* The drive follows the input difference through a wide knee, as a leg does while its input
* is still moving, so a slow input edge gives a later output than a fast one.
Bdrive drive vss v = tanh((v(inp) - v(inn))/ring_leg_knee)

* OUTPUTS
Bpullp vss outp i = v(up)*max(-v(drive), 0)*tanh((v(vdd) - v(outp))/edge_knee)
+ - v(dn)*max(v(drive), 0)*tanh((v(outp) - v(vss))/edge_knee)
Bpulln vss outn i = v(up)*max(v(drive), 0)*tanh((v(vdd) - v(outn))/edge_knee)
+ - v(dn)*max(-v(drive), 0)*tanh((v(outn) - v(vss))/edge_knee)

.ends ring_stage_model
