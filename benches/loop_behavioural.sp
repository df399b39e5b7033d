Gibrax loop on behavioural blocks with the controller in d_cosim, tt, 250 MHz reference, 4.0 GHz output

.include behavioural/model.inc
.include build/behavioural/tt/fit.inc
.include behavioural/ref_buf.sp
.include behavioural/trim.sp
.include behavioural/pfd.sp
.include behavioural/cp.sp
.include behavioural/bias.sp
.include behavioural/inj_mux.sp
.include behavioural/ring_stage.sp
.include behavioural/ref_shaper.sp
.include behavioural/band_bank.sp
.include behavioural/div16.sp
.include behavioural/sign_det.sp
.include behavioural/outbuf.sp

* Gear instead of trap: with trap, the XSPICE bridges and a source
* breakpoint occasionally stalled the time step at one instant for good.
.options method=gear

* RUN SETTINGS
.func bit(code, k) {floor(code/2^k) - 2*floor(code/2^(k+1))}
.param vctrl_run={vctrl_start} en_time=0 manual=1
.param ref_period=4n ref_edge=30p ref_delay=9n
.param setup_period=1n ; reference while the registers are written and the ring stands still
.param reset_rise=1.25n ; after the first falling edge, so every flop has seen reset
.param ctrl_delay=40p ; ref_clk to the controller's outputs, taken as a flop and a buffer of the standard cells
.param ctrl_edge=20p ; controller output edge, 0 to 100 %

* FIT VALUES FOR THE CONTROL SCRIPT
.csparam vdd={vdd}
.csparam ref_period={ref_period}
.csparam ref_delay={ref_delay}
.csparam vctrl_start={vctrl_start}
.csparam ring_node_cap={ring_node_cap}
.csparam band_fixed_share={band_fixed_share}
.csparam ring_known_cap={ring_known_cap}
.csparam band_start={band_start}
.csparam trim_start={trim_start}
.csparam icp_start={icp_start}
.csparam mux_share={mux_share}
.csparam mux_ref_lag={mux_ref_lag}
.csparam pfd_ref_gate={pfd_ref_gate}
.csparam trim_delay={trim_delay}
.csparam target_sc={target_sc}
.csparam target_neutral={target_neutral}
.csparam target_balance={target_balance}
.csparam target_latency={target_latency}
.csparam target_kv={target_kv}
.csparam trim_shift={trim_table(trim_start) - trim_table(64)}
.csparam pump_up_now={pump_up(icp_start)}
.csparam pump_dn_now={pump_dn(icp_start)}

* SUPPLY AND REFERENCE
* The reference runs at 1 GHz for the controller's reset and register writes, eight
* cycles, and at 250 MHz from ref_delay on. The ring stands still until en, so the fast
* cycles only shorten every run, by about 23 ns.
Vdd vdd 0 {vdd}
Vsetup setup_clock 0 pulse(0 {vdd} 0.5n {ref_edge} {ref_edge} {setup_period/2-ref_edge} {setup_period})
Vslow slow_clock 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {ref_period/2-ref_edge} {ref_period})
Bref ref_source 0 v = time < ref_delay - setup_period/2 ? v(setup_clock) : v(slow_clock)
Rref ref_source ref_in 50

* BENCH LEVELS
Vlow low_source 0 0
Rlow low_source low 1k
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Ven en_source 0 pwl(0 0 {en_time+1p} 0 {en_time+21p} {vdd})
Ren en_source en 1k
Vrst rst_source 0 pwl(0 0 {reset_rise} 0 {reset_rise+20p} {vdd})
Rrst rst_source rst_n 1k
Vmanual manual_source 0 {vdd*manual}
Rmanual manual_source manual 1k
Vband4 band4_source 0 {vdd*bit(band_start,4)}
Vband3 band3_source 0 {vdd*bit(band_start,3)}
Vband2 band2_source 0 {vdd*bit(band_start,2)}
Vband1 band1_source 0 {vdd*bit(band_start,1)}
Vband0 band0_source 0 {vdd*bit(band_start,0)}
Vtrim6 trim6_source 0 {vdd*bit(trim_start,6)}
Vtrim5 trim5_source 0 {vdd*bit(trim_start,5)}
Vtrim4 trim4_source 0 {vdd*bit(trim_start,4)}
Vtrim3 trim3_source 0 {vdd*bit(trim_start,3)}
Vtrim2 trim2_source 0 {vdd*bit(trim_start,2)}
Vtrim1 trim1_source 0 {vdd*bit(trim_start,1)}
Vtrim0 trim0_source 0 {vdd*bit(trim_start,0)}
Vicp2 icp2_source 0 {vdd*bit(icp_start,2)}
Vicp1 icp1_source 0 {vdd*bit(icp_start,1)}
Vicp0 icp0_source 0 {vdd*bit(icp_start,0)}

* VCTRL AT ITS START VALUE
* While the controller holds preset the testbench holds vctrl through 0.1 ohm, which overrides
* the preset level, so the loop starts from the fitted vctrl as the lock runs start.
Bhold vctrl 0 i = (v(preset) > vdd/2 ? 1 : 0)*(v(vctrl) - vctrl_run)/0.1

* CONTROLLER
* The register writes inside the wrapper set band, trim and icp by hand and restart in INJECT.
* Every input crosses at mid-supply after 1 ps, and the outputs follow ref_clk by ctrl_delay.
Actrl_in [ref_clk div rst_n early valid q7 q6 q5 q4 q3 q2 q1 q0 manual
+ band4_source band3_source band2_source band1_source band0_source
+ trim6_source trim5_source trim4_source trim3_source trim2_source trim1_source trim0_source
+ icp2_source icp1_source icp0_source]
+ [clk_d div_d rst_d early_d valid_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d manual_d
+ band4_d band3_d band2_d band1_d band0_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ icp_start2_d icp_start1_d icp_start0_d] to_controller
Actrl [clk_d div_d rst_d early_d valid_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d manual_d
+ band4_d band3_d band2_d band1_d band0_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ icp_start2_d icp_start1_d icp_start0_d]
+ [b4_d b3_d b2_d b1_d b0_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d icp2_d icp1_d icp0_d
+ align_d inj_en_d pen_d fup_d fdn_d preset_d lock_d lor_d cal_fail_d state2_d state1_d state0_d] controller
Actrl_out [b4_d b3_d b2_d b1_d b0_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d icp2_d icp1_d icp0_d
+ align_d inj_en_d pen_d fup_d fdn_d preset_d lock_d lor_d cal_fail_d state2_d state1_d state0_d]
+ [b4 b3 b2 b1 b0 t6 t5 t4 t3 t2 t1 t0 icp2 icp1 icp0
+ align inj_en pen fup fdn preset lock lor cal_fail state2 state1 state0] from_controller
.model to_controller adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model controller d_cosim simulation="build/cosim/gibrax_cosim.so" delay={ctrl_delay}
.model from_controller dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={ctrl_edge} t_fall={ctrl_edge})

* REFERENCE PATH
Xref_buf ref_in ref_pfd ref_trim ref_clk vdd 0 ref_buf_model
Xtrim ref_trim t0 t1 t2 t3 t4 t5 t6 ref_t ref_tb vdd 0 trim_model
Xshape ref_t ref_tb ref_inj ref_injb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper_model
Xtrim_pfd ref_pfd low low low low low low high ref_pfd_t ref_pfd_tb vdd 0 trim_model
Xshape_pfd ref_pfd_t ref_pfd_tb ref_pfd_s ref_pfd_sb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper_model
Cdummy_pfd ref_pfd_s 0 {14*fin_cap} ; ref_inj's mux leg and detector gates
Cdummy_pfdb ref_pfd_sb 0 {18*fin_cap} ; as ref_pfd_s, and the pfd gate

* PUMP
Xpfd ref_pfd_s fb winb pen fup fdn up upb dn dnb vdd 0 pfd_model
Xcp up upb dn dnb vbn_cp vbp_cp vctrl vdd 0 cp_model
Xbias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd 0 bias_model

* RING
Xmux p3 n3 ref_inj ref_injb sel selb p0 n0 vbn vbp vdd 0 inj_mux_model
Xstage1 n0 p0 p1 n1 vbn vbp vdd 0 ring_stage_model
Xstage2 p1 n1 p2 n2 vbn vbp vdd 0 ring_stage_model
Xstage3 p2 n2 p3 n3 vbn vbp vdd 0 ring_stage_model
Xband_p0 p0 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_n0 n0 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_p1 p1 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_n1 n1 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_p2 p2 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_n2 n2 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_p3 p3 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_n3 n3 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Cdummy_p0 p0 0 {8*fin_cap+0.3f*wire_scale} ; tap dummies, as on the other nodes
Cdummy_n0 n0 0 {8*fin_cap+0.3f*wire_scale}

* TAPS
Xdiv16 p3 n3 p1 n1 align inj_en sel selb win winb fb div q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 div16_model
Xsign_det p3 n3 ref_inj ref_injb win early valid vdd 0 sign_det_model
Xoutbuf p2 n2 clk_out vdd 0 outbuf_model
Csample clk_out 0 {64*fin_cap} ; the converter's sampling switch

* START
* One edge travels the ring from the start, so it cannot come up on a harmonic. The ring
* stands still until en rises.
.ic v(p0)={vdd} v(n0)=0 v(p1)={vdd} v(n1)=0 v(p2)=0 v(n2)={vdd} v(p3)=0 v(n3)={vdd}
.ic v(vctrl)={vctrl_run}

.control
set noaskquit
set num_threads=1

* TARGETS
let f_target = 4e9
let t_out = 1/f_target
let lock_limit = 2e-12
let phase_step = 20e-12
let freq_step = 1e-3
let probe_start = -15e-12
let probe_step = 30e-12
let place_limit = 1e-12
let half = vdd/2
let ring_lead = 2e-9
let check_cycles = 4

* KEPT ACROSS RUNS
* Each kept value is an element of a vector in the const plot, because ngspice will not
* index a scalar and a plain let in a later run makes a new vector in that run's plot.
* Errors at the mux and pulse widths are taken with trig and targ, not as differences of
* two times, because meas keeps seven digits and a time near 300 ns would lose 0.1 ps.
let scales = vector(3)
let periods = vector(3)
let en_base = vector(2)
let error_base = vector(2)
let release = vector(2)
let probe = vector(2)
let probe_en = vector(2)
let shift = vector(2)
let charge = vector(2)
let latency = vector(2)
let window_time = vector(2)
let previous = vector(4)
let goals = vector(4)
let knobs = vector(4)
let figures = vector(4)
let changed = vector(4)
let run_en = vector(2)
let run_stop = vector(2)
let run_values = vector(3)
let run_slope = vector(2)
let failures = vector(2)
let unlocked = vector(2)

* RING NODE CAPACITANCE AND PLACEMENT
* The controller releases align on a reference edge, so the first window is set by where the
* ring stands then. The ring starts at en_time from a fixed state, ring_lead before the
* release. Two runs at two node capacitances give the ring's period before the window, which
* is linear in the capacitance with an offset from the mux's fixed lag, and so the
* capacitance for 4.000 GHz. The whole ring waveform stretches with its period, which
* predicts where the window falls at that capacitance.
let en_base[0] = ref_delay + ref_period - ring_lead
let scales[0] = ring_node_cap
foreach k 0 1
  let setting = scales[$k]
  alterparam ring_node_cap=$&setting
  let setting = en_base[0]
  alterparam en_time=$&setting
  reset
  save v(p3) v(n3) v(ref_inj) v(ref_injb) v(win) v(align)
  let setting = ref_delay + ref_period + 24*t_out
  tran 1p $&setting 0 1p uic
  let ring_pair = v(p3) - v(n3)
  let ref_pair = v(ref_inj) - v(ref_injb)
  let released = -1
  let opened = -1
  let first = -1
  let before = -1
  let ring = -1
  let reference = -1
  meas tran released when v(align)=$&half fall=1 > /dev/null
  meas tran opened when v(win)=$&half rise=1 > /dev/null
  let search = opened - 9*t_out
  meas tran first when ring_pair=0 rise=1 td=$&search > /dev/null
  meas tran before when ring_pair=0 rise=8 td=$&search > /dev/null
  meas tran ring when ring_pair=0 rise=1 td=$&opened > /dev/null
  if (released < 0) | (opened < 0) | (first < 0) | (before < 0) | (ring < 0)
    echo "placement run $k: no window"
    quit 1
  end
  let periods[$k] = (before - first)/7
  let release[0] = released
  let window_time[$k] = ring - en_base[0]
  if $k = 0
    let scales[1] = scales[0]*t_out/periods[0]
  else
    let ring = en_base[0] + window_time[1]*t_out/periods[1]
    let search = ring - ref_period/2
    meas tran reference when ref_pair=0 rise=1 td=$&search > /dev/null
    if reference < 0
      echo "placement run: no reference edge near the window"
      quit 1
    end
    let error_base[0] = ring - reference
  end
end
let slope = (periods[1] - periods[0])/(scales[1] - scales[0])
let scales[2] = scales[1] + (t_out - periods[1])/slope
let setting = scales[2]
alterparam ring_node_cap=$&setting
let figure = scales[2]*1e15
echo "ring_node_cap_ff = $&figure"
if scales[2]*band_fixed_share < ring_known_cap
  let figure = ring_known_cap*1e15
  echo "the fitted node capacitance leaves no fixed part beyond the $&figure fF that the loads place"
  quit 1
end

* PROBES AND FIT
* Each pass places two windows, at probe_start and probe_step later. The shift of a ring edge
* check_cycles later, against the edges before the window, gives S_c and the neutral point,
* the pump's pulses give the pfd balance, and ref_in to ref_inj gives the path's latency.
* mux_share scales S_c, and the reference lag, the pfd's reference gate and the trim's base
* delay move the other three nearly one for one. Two passes correct by those rules, and a
* third measures what the loop runs use. The offset runs took the balance and the latency at
* trim code 64, and the probes run at trim_start, so both goals move by the trim's step.
let en_base[1] = en_base[0]
let goals[0] = target_sc
let goals[1] = target_neutral
let goals[2] = target_balance - trim_shift
let goals[3] = target_latency + trim_shift
let knobs[0] = mux_share
let knobs[1] = mux_ref_lag
let knobs[2] = pfd_ref_gate
let knobs[3] = trim_delay
foreach pass 0 1 2
  foreach k 0 1
    if $k = 0
      let wanted = probe_start - error_base[0]
    else
      let wanted = probe[0] + probe_step - error_base[0]
    end
    let wanted = wanted - t_out*floor(wanted/t_out + 0.5)
    let run_en[0] = en_base[1] + wanted
    let setting = run_en[0]
    alterparam en_time=$&setting
    reset
    save v(p3) v(n3) v(ref_inj) v(ref_injb) v(ref_in) v(win) v(up) v(dn)
    let setting = release[0] + 17*t_out + check_cycles*t_out
    tran 1p $&setting 0 1p uic
    let ring_pair = v(p3) - v(n3)
    let ref_pair = v(ref_inj) - v(ref_injb)
    let opened = -1
    let closed = -1
    let ring = -1
    let reference = -1
    let source = -1
    let before = -1
    let first = -1
    let moved = -1
    let error_now = -1
    let latency_now = -1
    let up_width = -1
    let dn_width = -1
    meas tran opened when v(win)=$&half rise=1 > /dev/null
    meas tran closed when v(win)=$&half fall=1 td=$&opened > /dev/null
    meas tran ring when ring_pair=0 rise=1 td=$&opened > /dev/null
    let search = ring - t_out/2
    meas tran reference when ref_pair=0 rise=1 td=$&search > /dev/null
    let search_ref = reference - ref_period/2
    meas tran source when v(ref_in)=$&half rise=1 td=$&search_ref > /dev/null
    meas tran error_now trig ref_pair val=0 rise=1 td=$&search targ ring_pair val=0 rise=1 td=$&opened > /dev/null
    meas tran latency_now trig v(ref_in) val=$&half rise=1 td=$&search_ref targ ref_pair val=0 rise=1 td=$&search > /dev/null
    let search = opened - 9*t_out
    meas tran first when ring_pair=0 rise=1 td=$&search > /dev/null
    meas tran before when ring_pair=0 rise=8 td=$&search > /dev/null
    let search = ring + (check_cycles - 0.5)*t_out
    meas tran moved when ring_pair=0 rise=1 td=$&search > /dev/null
    meas tran up_width trig v(up) val=$&half rise=1 td=$&opened targ v(up) val=$&half fall=1 td=$&opened > /dev/null
    meas tran dn_width trig v(dn) val=$&half rise=1 td=$&opened targ v(dn) val=$&half fall=1 td=$&opened > /dev/null
    if (opened < 0) | (closed < 0) | (ring < 0) | (reference < 0) | (source < 0) | (first < 0) | (before < 0) | (moved < 0)
      let failures[0] = failures[0] + 1
    end
    if (latency_now < 0) | (up_width < 0) | (dn_width < 0) | (ring + up_width > closed) | (ring + dn_width > closed)
      let failures[0] = failures[0] + 1
    end
    if failures[0] > 0
      echo "probe pass $pass, window $k: a measure failed"
      quit 1
    end
    let period = (before - first)/7
    let probe[$k] = error_now
    let shift[$k] = moved - (before + floor((moved - before)/period + 0.5)*period)
    let charge[$k] = pump_up_now*up_width - pump_dn_now*dn_width
    let latency[$k] = latency_now
    let probe_en[$k] = run_en[0]
    if $k = 0
      let en_base[1] = run_en[0]
      let error_base[0] = probe[0]
    end
  end
  let figures[0] = -(shift[1] - shift[0])/(probe[1] - probe[0])
  let figures[1] = probe[0] + shift[0]/figures[0]
  let figures[2] = probe[0] - charge[0]*(probe[1] - probe[0])/(charge[1] - charge[0])
  let figures[3] = (latency[0] + latency[1])/2

  * NEXT PARAMETERS
  if $pass < 2
    let i = 0
    while i < 4
      let rate = 1
      if i = 0
        let rate = knobs[0]/figures[0]
      end
      let changed[i] = knobs[i] + rate*(goals[i] - figures[i])
      let i = i + 1
    end
    let i = 0
    while i < 4
      let previous[i] = knobs[i]
      let knobs[i] = changed[i]
      let i = i + 1
    end
    if knobs[1] < 1e-12
      let figure = knobs[1]*1e12
      echo "the reference lag for the neutral point would be $&figure ps, under 1 ps"
      quit 1
    end
    let setting = knobs[0]
    alterparam mux_share=$&setting
    let setting = knobs[1]
    alterparam mux_ref_lag=$&setting
    let setting = knobs[2]
    alterparam pfd_ref_gate=$&setting
    let setting = knobs[3]
    alterparam trim_delay=$&setting

    * The new base delay moves ref_inj, and so the error at a given en_time.
    let error_base[0] = error_base[0] - (knobs[3] - previous[3])
  end
end
let figure = period*1e12
echo "period_ps = $&figure"
let figure = figures[0]
echo "sc = $&figure"
let figure = goals[0]
echo "sc_goal = $&figure"
let figure = figures[1]*1e12
echo "neutral_ps = $&figure"
let figure = goals[1]*1e12
echo "neutral_goal_ps = $&figure"
let figure = figures[2]*1e12
echo "balance_ps = $&figure"
let figure = goals[2]*1e12
echo "balance_goal_ps = $&figure"
let figure = figures[3]*1e12
echo "latency_ps = $&figure"
let figure = goals[3]*1e12
echo "latency_goal_ps = $&figure"
let figure = knobs[0]
echo "mux_share = $&figure"
let figure = knobs[1]*1e12
echo "mux_ref_lag_ps = $&figure"
let figure = knobs[2]*1e12
echo "pfd_ref_gate_ps = $&figure"
let figure = knobs[3]*1e12
echo "trim_delay_ps = $&figure"

* CLOSED LOOP
* Run 1 starts on frequency with the ring 20 ps late at the mux and ends in INJECT. Run 2
* starts in phase and 0.1 % fast and lasts until the controller has qualified lock (INJECT,
* then LOCKED with the trim held by hand). Both start in INJECT with the codes that the
* controller locked with on the fitted model, written into its registers.
* en_time is drawn through the last pass's two windows, since the reference's edge also
* moves a little with the window around it.
foreach run 1 2
  if $run = 1
    set name_start = start_error_ps
    set name_settle = settle_ns
    set name_final = final_error_ps
    set name_balance = final_from_balance_ps
    set name_worst = worst_error_ps
    set name_vctrl = vctrl_shift_mv
    set name_locked = locked
    let run_values[0] = vctrl_start
    let run_values[1] = phase_step
    set cycles = 20
    set state_end = 4
    let run_values[2] = 0
  else
    set name_start = freq_start_error_ps
    set name_settle = freq_settle_ns
    set name_final = freq_final_error_ps
    set name_balance = freq_final_from_balance_ps
    set name_worst = freq_worst_error_ps
    set name_vctrl = freq_vctrl_shift_mv
    set name_locked = freq_locked
    let run_values[0] = vctrl_start + freq_step*f_target/target_kv
    let run_values[1] = 0
    set cycles = 210
    set state_end = 6
    let run_values[2] = (release[0] + 16*t_out - en_base[1])*freq_step/(1 + freq_step)
  end
  let run_slope[0] = (probe[1] - probe[0])/(probe_en[1] - probe_en[0])
  let run_en[0] = probe_en[0] + (run_values[1] - probe[0] + run_values[2])/run_slope[0]
  let setting = run_values[0]
  alterparam vctrl_run=$&setting

  * PLACEMENT CHECK
  * A run cut after the first window corrects en_time once more, since a window's placement
  * carries about 0.5 ps of the ring's start from run to run.
  let setting = run_en[0]
  alterparam en_time=$&setting
  reset
  save v(p3) v(n3) v(ref_inj) v(ref_injb) v(win)
  let setting = release[0] + 18*t_out
  tran 1p $&setting 0 1p uic
  let ring_pair = v(p3) - v(n3)
  let ref_pair = v(ref_inj) - v(ref_injb)
  let opened = -1
  let error_now = -1e-9
  meas tran opened when v(win)=$&half rise=1 > /dev/null
  let search = opened + t_out/4 - t_out/2
  meas tran error_now trig ref_pair val=0 rise=1 td=$&search targ ring_pair val=0 rise=1 td=$&opened > /dev/null
  if (opened < 0) | (error_now < -0.5*t_out)
    echo "run $run: placement run has no window"
    quit 1
  end
  let run_en[0] = run_en[0] + (run_values[1] - error_now)/run_slope[0]
  let setting = run_en[0]
  alterparam en_time=$&setting
  reset
  save v(p3) v(n3) v(ref_inj) v(ref_injb) v(clk_out) v(vctrl) v(win)
  save v(b0) v(b1) v(b2) v(b3) v(b4) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(icp0) v(icp1) v(icp2)
  save v(state0) v(state1) v(state2) v(cal_fail) v(lock) v(lor)
  let run_stop[0] = release[0] + 17*t_out + ($cycles + 0.5)*ref_period
  let setting = run_stop[0]
  tran 1p $&setting 0 1p uic
  let ring_pair = v(p3) - v(n3)
  let ref_pair = v(ref_inj) - v(ref_injb)
  let stop_time = run_stop[0]

  * FREE-RUNNING FREQUENCY BEFORE THE FIRST WINDOW
  let opened = -1
  let first = -1
  let before = -1
  meas tran opened when v(win)=$&half rise=1 > /dev/null
  let search = opened - 9*t_out
  meas tran first when ring_pair=0 rise=1 td=$&search > /dev/null
  meas tran before when ring_pair=0 rise=8 td=$&search > /dev/null
  if (opened < 0) | (first < 0) | (before < 0)
    let failures[0] = failures[0] + 1
  end
  let free_period = (before - first)/7

  * ERROR AT THE MUX
  * Ring pair crossing minus reference pair crossing, positive when the ring is late.
  let edges = $cycles + 1
  let ref_edge = vector(edges)
  let error = vector(edges)
  let missing = 0
  let k = 0
  while k < edges
    let search = opened + k*ref_period
    let ring = -1
    meas tran ring when ring_pair=0 rise=1 td=$&search > /dev/null
    let search_ref = ring - t_out/2
    let reference = -1
    let error_now = -1e-9
    meas tran reference when ref_pair=0 rise=1 td=$&search_ref > /dev/null
    meas tran error_now trig ref_pair val=0 rise=1 td=$&search_ref targ ring_pair val=0 rise=1 td=$&search > /dev/null
    if (reference < 0) | (ring < 0) | (error_now < -0.5*t_out)
      let failures[0] = failures[0] + 1
    end
    let ref_edge[k] = reference
    let error[k] = error_now
    if error_now > 0.5*t_out
      let missing = missing + 1
    end
    let k = k + 1
  end

  * OUTPUT CYCLES IN EACH OF THE LAST 8 REFERENCE CYCLES
  let miscounts = 0
  let k = edges - 9
  while k < edges - 1
    let search = ref_edge[k]
    let edge16 = -1
    let edge17 = -1
    meas tran edge16 when v(clk_out)=$&half rise=16 td=$&search > /dev/null
    meas tran edge17 when v(clk_out)=$&half rise=17 td=$&search > /dev/null
    if (edge16 < 0) | (edge17 < 0)
      let failures[0] = failures[0] + 1
    end
    let next = k + 1
    let next_edge = ref_edge[next]
    if (edge16 >= next_edge) | (edge17 < next_edge)
      let miscounts = miscounts + 1
    end
    let k = k + 1
  end

  * THE RUN MUST REACH ITS LAST NANOSECOND
  let search = stop_time - 1e-9
  let last_edge = -1
  meas tran last_edge when ring_pair=0 rise=1 td=$&search > /dev/null
  let search = stop_time - 0.1e-9
  let vctrl_end = -1
  meas tran vctrl_end find v(vctrl) at=$&search > /dev/null
  if (last_edge < 0) | (vctrl_end < 0)
    let failures[0] = failures[0] + 1
  end

  * CODES THE CONTROLLER HELD
  let codes = vector(4)*0
  let k = 0
  while k < 15
    if k < 5
      let level = -1
      meas tran level find v(b$&k) at=$&search > /dev/null
      let codes[0] = codes[0] + (level gt half)*2^k
    end
    if (k >= 5) & (k < 12)
      let bit = k - 5
      let level = -1
      meas tran level find v(t$&bit) at=$&search > /dev/null
      let codes[1] = codes[1] + (level gt half)*2^bit
    end
    if k >= 12
      let bit = k - 12
      let level = -1
      meas tran level find v(icp$&bit) at=$&search > /dev/null
      let codes[2] = codes[2] + (level gt half)*2^bit
    end
    let k = k + 1
  end
  let k = 0
  while k < 3
    let level = -1
    meas tran level find v(state$&k) at=$&search > /dev/null
    let codes[3] = codes[3] + (level gt half)*2^k
    let k = k + 1
  end

  * LOCK AND LOSS OF REFERENCE
  * lor reaches the deck as the controller drives it, so a loss of reference called in
  * either run fails the run.
  let lock_peak = -1
  let lor_peak = -1
  meas tran lock_peak max v(lock) > /dev/null
  meas tran lor_peak max v(lor) > /dev/null
  if (lock_peak < 0) | (lor_peak < 0)
    let failures[0] = failures[0] + 1
  end
  let lock_time = -1
  if lock_peak > half
    let search = release[0]
    meas tran lock_time when v(lock)=$&half rise=1 td=$&search > /dev/null
  end
  let lor_time = -1
  if lor_peak > half
    meas tran lor_time when v(lor)=$&half rise=1 > /dev/null
  end

  * VERDICT
  if failures[0] > 0
    echo "$name_locked = 0"
    let figure = failures[0]
    echo "failed_measures = $&figure"
    quit 1
  end
  if abs(error[0] - run_values[1]) > place_limit
    let figure = (error[0] - run_values[1])*1e12
    echo "run $run started $&figure ps from its target error"
    quit 1
  end
  let worst = 0
  let k = edges - 8
  while k < edges
    if abs(error[k]) > worst
      let worst = abs(error[k])
    end
    let k = k + 1
  end
  let settled = edges
  let k = edges - 1
  while k >= 0
    if (abs(error[k]) <= lock_limit) & (settled = k + 1)
      let settled = k
    end
    let k = k - 1
  end
  let locked_now = 0
  if (missing = 0) & (miscounts = 0) & (worst <= lock_limit)
    let locked_now = 1
  end

  if $run = 1
    let figure = codes[0]
    echo "band = $&figure"
    let figure = codes[1]
    echo "trim = $&figure"
    let figure = codes[2]
    echo "icp = $&figure"
    let figure = codes[3]
    echo "state = $&figure"
  end
  if (codes[0] ne band_start) | (codes[1] ne trim_start) | (codes[2] ne icp_start) | (codes[3] ne $state_end)
    let held_band = codes[0]
    let held_trim = codes[1]
    let held_icp = codes[2]
    let held_state = codes[3]
    echo "run $run: the controller held band $&held_band, trim $&held_trim, icp $&held_icp in state $&held_state"
    let unlocked[0] = unlocked[0] + 1
  end
  if lor_peak > half
    let figure = (lor_time - release[0])*1e9
    echo "run $run: lor set $&figure ns after the restart"
    let unlocked[0] = unlocked[0] + 1
  end
  if $run = 2
    let figure = codes[3]
    echo "freq_state = $&figure"
    let figure = (t_out/free_period - 1)*100
    echo "freq_start_offset_pct = $&figure"
    if lock_time > 0
      let figure = (lock_time - release[0])*1e9
      echo "lock_ns = $&figure"
    else
      echo "run 2: the controller never set lock"
      let unlocked[0] = unlocked[0] + 1
    end
  end
  let figure = error[0]*1e12
  echo "$name_start = $&figure"
  if settled < edges
    let figure = (ref_edge[settled] - ref_edge[0])*1e9
    echo "$name_settle = $&figure"
  end
  let last = edges - 1
  let figure = error[last]*1e12
  echo "$name_final = $&figure"
  let figure = (error[last] - target_balance + trim_shift)*1e12
  echo "$name_balance = $&figure"
  let figure = worst*1e12
  echo "$name_worst = $&figure"
  let figure = (vctrl_end - run_values[0])*1e3
  echo "$name_vctrl = $&figure"
  echo "$name_locked = $&locked_now"
  if locked_now = 0
    let unlocked[0] = unlocked[0] + 1
  end
end
if unlocked[0] > 0
  quit 1
end
.endc

.end
