.subckt cp_model up upb dn dnb vbn vbp vctrl vdd vss
Cint vctrl vss {pump_cap} ; the pump-step run's capacitance, cap_scale included
Cw_vctrl vctrl vss {0.15f*wire_scale}

* SWITCH STATE
Bupon upon vss v = min(max(0.5 + (v(up) - v(upb))/(2*v(vdd,vss)), 0), 1)
Bdnon dnon vss v = min(max(0.5 + (v(dn) - v(dnb))/(2*v(vdd,vss)), 0), 1)

* SOURCES
Bpump vss vctrl i = v(upon)*(v(vdd) - v(vbp))/pump_code_res - v(dnon)*(v(vbn) - v(vss))/pump_code_res

.ends cp_model
