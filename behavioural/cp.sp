.subckt cp up upb dn dnb vbn vbp vctrl vdd vss
Cint vctrl vss {pump_cap*cap_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}

* SWITCH STATE
Bupon upon vss v = min(max(0.5 + (v(up) - v(upb))/(2*v(vdd,vss)), 0), 1)
Bdnon dnon vss v = min(max(0.5 + (v(dn) - v(dnb))/(2*v(vdd,vss)), 0), 1)

* SOURCES
* The up source is servoed to the down source, so both take the n source's current, read
* from vbn with the square-law fit of the bias block's gate voltage. Its fall at low vctrl
* is scaled to be exact at pump_vctrl_ref, where the bias table was taken.
Bsource source vss v = pump_betan*pow(max(v(vbn) - v(vss) - pump_vtn, 0), 2)
+ *tanh(max(v(vctrl) - v(vss), 0)/pump_headroom)/tanh(pump_vctrl_ref/pump_headroom)
Bpump vss vctrl i = (v(upon) - v(dnon))*v(source)

.ends cp
