* CORNER
.param vdd=0.7 ; supply
.param res_scale=1.0 ; resistor spread
.param cap_scale=1.0 ; capacitor spread
.param wire_scale=1.0 ; wire load factor
.param inject_wire_scale=1.0 ; extra factor on the injection path

* LOADS
.param fin_cap=0.058f ; lvt gate charge per fin over a full swing
.param tap_fin_cap=0.0699f ; window run, band 10 at 0.2163 V runs at 3.999 GHz
.param tap_cap={8*fin_cap+0.3f*wire_scale} ; one tap unit, as in the ring testbench
.param model_cap=1f ; internal node of the delay models
.param edge_knee=20m ; comparator and rail knee

* RING
.param ring_current_up=72.585u ; ring map fit, f and edges against band and vctrl
.param ring_current_dn=121.8u ; ring map fit
.param ring_gain_up=9.6998 ; ring map fit, per volt of vbp below ring_vbp_mid
.param ring_gain_dn=6.9199 ; ring map fit, per volt of vbn above ring_vbn_mid
.param ring_vbp_mid=0.30 ; reference point of the gains
.param ring_vbn_mid=0.45 ; reference point of the gains
.param ring_leg_knee=0.069044 ; ring map fit, 20 to 80 % edges of p3
.param ring_cap_in={27*fin_cap} ; 15 p and 12 n fins of a stage input
.param ring_cap_out=1.7642f ; ring map fit, stage self-load

* INJECTION MUX
.param mux_share=0.2528 ; top injection runs at band 11 with the dummy-gate clamps, S_c 0.472
.param mux_leg_sat=0.6807 ; injection runs on the mux without dummy legs, kept with the ring map
.param mux_pass_lag=27.22p ; same runs, kept with the ring map
.param mux_ref_lag=32.78p ; same runs, neutral point 0.93 ps ring after ref at the differential crossings
.param mux_cap_leg={12*fin_cap} ; 7 p and 5 n gate fins of an injection leg
.param mux_cap_ref=0.53f ; top injection runs, ref_inj 1.74 ps behind ref_pfd_s in the window
.param mux_cap_sel={12*fin_cap} ; three 2-fin pass gates a side on each select line

* BAND BANK
.param band_cap_b0=0.27789f ; ring map fit, step of b0
.param band_cap_b1=0.50588f ; ring map fit, step of b1
.param band_cap_b2=1.0263f ; ring map fit, step of b2
.param band_cap_b3=2.0595f ; ring map fit, step of b3
.param band_cap_b4=4.2341f ; ring map fit, step of b4
.param band_cap_off=0.5f ; switch drains and wire with every bit off

* BIAS
.param bias_tune_onset=0.16485 ; ring map fit, start of the tuning leg
.param bias_tune_slope=0.030432 ; ring map fit, tuning leg turn-on
.param bias_tune_gain=0.15677 ; ring map fit, tuning leg cap
.param bias_vbn_low=0.43284 ; bias dc sweep, vbn with the tuning leg off
.param bias_vbn_span=0.02999 ; bias dc sweep, vbn rise at full tune
.param bias_vbp_low=0.31979 ; bias dc sweep, vbp with the tuning leg off
.param bias_vbp_span=0.03838 ; bias dc sweep, vbp fall at full tune
.param bias_preset_level=0.329 ; preset divider, 5.3k over 4.1k and the 0.6k switch
.param bias_preset_res=2.9k ; preset divider and switch
.param pump_current0=4.388u ; bias and cp dc run at vctrl 0.33 V, icp 0
.param pump_current1=8.383u ; same, icp 1
.param pump_current2=12.178u ; same, icp 2
.param pump_current3=15.774u ; same, icp 3
.param pump_current4=19.167u ; same, icp 4
.param pump_current5=22.353u ; same, icp 5
.param pump_current6=25.331u ; same, icp 6
.param pump_current7=28.102u ; same, icp 7
.param pump_vtn=0.2074 ; same run, vbn_cp against current, square-law threshold
.param pump_betan=0.749m ; same run, square-law gain
.param pump_vtp=0.1918 ; same run, vbp_cp against current, square-law threshold
.param pump_betap=0.396m ; same run, square-law gain

* CHARGE PUMP
.param pump_cap=4p ; integrating capacitor
.param pump_vctrl_ref=0.33 ; vctrl of the current table
.param pump_headroom=0.1175 ; bias and cp dc run, icp 1 current at 0.216 V over 0.33 V

* PFD
.param pfd_reset_delay=35.65p ; pfd_cp testbench, reset_ps
.param pfd_ref_gate=28.70p ; same runs, pfd balance 1.1 ps ring after ref at the differential crossings

* DIV16
.param div_fb_gate=25.6p ; top injection run at the neutral point, p3 to fb 20.02 ps in the model
.param div_flop_delay=1p ; window run, win opens 8.7 ps after p1 rises
.param div_gate_delay=1p ; same

* TRIM
.param trim_step=0.4873p ; trim testbench at tt, range_ps 61.885 over 127 codes
.param trim_delay=57.94p ; top window run, ref_trim to ref_t 90.05 ps at code 64, 90.7 ps in the model
.param trim_edge=4.6p ; earlier window run, edge before the output resistance
.param trim_out_res=4.3k ; earlier injection run, now only the edge into the shaper

* REFERENCE BUFFER
.param refbuf_delay=14.09p ; top window run, ref_in to ref_pfd
.param refbuf_edge=5.5p ; window run, ref_pfd edge

* SIGN DETECTOR
.param sign_gate_delay=10p ; matched input gates

* OUTPUT BUFFER
.param outbuf_delay=25p ; inp to out
.param outbuf_edge=15p ; out edge, 20 to 80 %

* LOGIC
.param logic_edge=12p ; bridge output ramp, fb edge 7.6 ps
.param logic_delay=1p ; shortest XSPICE delay
