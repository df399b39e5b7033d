.subckt bias_model vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd vss
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vbn_cp vbn_cp vss {0.15f*wire_scale}
Cw_vbp_cp vbp_cp vss {0.15f*wire_scale}

* CONTROLS
* en acts through a ramp, not a step, so that the ring starts at the same point of the en
* edge whatever the time step.
Bhalf half vss v = (v(vdd) - v(vss))/2
Bon on vss v = min(max((v(en,vss) - 0.3*v(vdd,vss))/(0.4*v(vdd,vss)), 0), 1)
Bcode code vss v = (v(icp0,vss) > v(half) ? 1 : 0) + 2*(v(icp1,vss) > v(half) ? 1 : 0)
+ + 4*(v(icp2,vss) > v(half) ? 1 : 0)

* RING BIAS
* The bias sweep's own levels, pulled to the rails when en is low.
Bvbn vbn vss v = v(on)*bias_vbn(v(vctrl,vss))
Bvbp vbp vss v = v(vdd,vss) - v(on)*(v(vdd,vss) - bias_vbp(v(vctrl,vss)))

* PUMP CURRENTS
* vbn_cp and vbp_cp pass the pump-step run's currents to cp as voltages, since only the
* behavioural pump reads them.
Bvbn_cp vbn_cp vss v = v(on)*pump_code_res*pump_dn(v(code))
Bvbp_cp vbp_cp vss v = v(vdd,vss) - v(on)*pump_code_res*pump_up(v(code))

* PRESET
Bpreset vctrl vss i = (v(preset,vss) > v(half) ? 1 : 0)*(v(vctrl,vss) - preset_level)/preset_res

.ends bias_model
