.subckt bias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd vss
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vbn_cp vbn_cp vss {0.15f*wire_scale}
Cw_vbp_cp vbp_cp vss {0.15f*wire_scale}

* CONTROLS
Bhalf half vss v = (v(vdd) - v(vss))/2
Bon on vss v = v(en,vss) > v(half) ? 1 : 0
Bcode code vss v = (v(icp0,vss) > v(half) ? 1 : 0) + 2*(v(icp1,vss) > v(half) ? 1 : 0)
+ + 4*(v(icp2,vss) > v(half) ? 1 : 0)

* TUNING CURVE
* The tuning leg opens roughly as a square law from bias_tune_onset and saturates at
* its cap, which gives the S-shaped curve of the ring against vctrl.
Bopen open vss v = bias_tune_gain*pow(ln(1 + exp((v(vctrl,vss) - bias_tune_onset)/bias_tune_slope)), 2)
Btune tune vss v = v(open)/(1 + v(open))

* RING BIAS
Bvbn vbn vss v = v(on)*(bias_vbn_low + bias_vbn_span*v(tune))
Bvbp vbp vss v = v(vdd,vss) - v(on)*(v(vdd,vss) - bias_vbp_low + bias_vbp_span*v(tune))

* PUMP SOURCE GATES
Bcurrent current vss v = v(code) < 0.5 ? pump_current0 : v(code) < 1.5 ? pump_current1
+ : v(code) < 2.5 ? pump_current2 : v(code) < 3.5 ? pump_current3 : v(code) < 4.5 ? pump_current4
+ : v(code) < 5.5 ? pump_current5 : v(code) < 6.5 ? pump_current6 : pump_current7
Bvbn_cp vbn_cp vss v = v(on)*(pump_vtn + sqrt(v(current)/pump_betan))
Bvbp_cp vbp_cp vss v = v(vdd,vss) - v(on)*(pump_vtp + sqrt(v(current)/pump_betap))

* PRESET
Bpreset vctrl vss i = (v(preset,vss) > v(half) ? 1 : 0)*(v(vctrl,vss) - bias_preset_level)/bias_preset_res

.ends bias
