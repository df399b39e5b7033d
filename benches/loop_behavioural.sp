Gibrax loop on behavioural blocks, tt, 250 MHz reference, 4.0 GHz output

.include behavioural/fit_tt.inc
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
.param band=10 trim_code=64 icp=1 vctrl_start=0.3
.param ref_delay=1n inject_start=1 inject_on=0 pump_on=0
.param ref_period=4n ref_edge=30p

* FIT VALUES FOR THE CONTROL SCRIPT
.csparam vdd={vdd}
.csparam ref_period={ref_period}
.csparam trim_step={trim_step}
.csparam pump_cap={pump_cap*cap_scale}
.csparam pump_vctrl_ref={pump_vctrl_ref}
.csparam pump_headroom={pump_headroom}
.csparam pump_current0={pump_current0}
.csparam pump_current1={pump_current1}
.csparam pump_current2={pump_current2}
.csparam pump_current3={pump_current3}
.csparam pump_current4={pump_current4}
.csparam pump_current5={pump_current5}
.csparam pump_current6={pump_current6}
.csparam pump_current7={pump_current7}
.csparam band_cap_b0={band_cap_b0}
.csparam band_cap_b1={band_cap_b1}
.csparam band_cap_b2={band_cap_b2}
.csparam band_cap_b3={band_cap_b3}
.csparam band_cap_b4={band_cap_b4}
.csparam bias_tune_onset={bias_tune_onset}
.csparam bias_tune_slope={bias_tune_slope}
.csparam bias_tune_gain={bias_tune_gain}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref ref_source 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {ref_period/2-ref_edge} {ref_period})
Rref ref_source ref_in 50

* CONTROLLER LEVELS
Vlow low_source 0 0
Rlow low_source low 1k
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Vb0 b0_source 0 {vdd*bit(band,0)}
Rb0 b0_source b0 1k
Vb1 b1_source 0 {vdd*bit(band,1)}
Rb1 b1_source b1 1k
Vb2 b2_source 0 {vdd*bit(band,2)}
Rb2 b2_source b2 1k
Vb3 b3_source 0 {vdd*bit(band,3)}
Rb3 b3_source b3 1k
Vb4 b4_source 0 {vdd*bit(band,4)}
Rb4 b4_source b4 1k
Vt0 t0_source 0 {vdd*bit(trim_code,0)}
Rt0 t0_source t0 1k
Vt1 t1_source 0 {vdd*bit(trim_code,1)}
Rt1 t1_source t1 1k
Vt2 t2_source 0 {vdd*bit(trim_code,2)}
Rt2 t2_source t2 1k
Vt3 t3_source 0 {vdd*bit(trim_code,3)}
Rt3 t3_source t3 1k
Vt4 t4_source 0 {vdd*bit(trim_code,4)}
Rt4 t4_source t4 1k
Vt5 t5_source 0 {vdd*bit(trim_code,5)}
Rt5 t5_source t5 1k
Vt6 t6_source 0 {vdd*bit(trim_code,6)}
Rt6 t6_source t6 1k
Vicp0 icp0_source 0 {vdd*bit(icp,0)}
Ricp0 icp0_source icp0 1k
Vicp1 icp1_source 0 {vdd*bit(icp,1)}
Ricp1 icp1_source icp1 1k
Vicp2 icp2_source 0 {vdd*bit(icp,2)}
Ricp2 icp2_source icp2 1k
Vinj_en inj_en_source 0 pwl(0 0 {inject_start} 0 {inject_start+20p} {vdd*inject_on})
Rinj_en inj_en_source inj_en 1k
Vpen pen_source 0 pwl(0 0 {inject_start} 0 {inject_start+20p} {vdd*pump_on})
Rpen pen_source pen 1k
Ven en_source 0 {vdd}
Ren en_source en 1k

* REFERENCE PATH
Xref_buf ref_in ref_pfd ref_trim ref_clk vdd 0 ref_buf
Xtrim ref_trim t0 t1 t2 t3 t4 t5 t6 ref_t ref_tb vdd 0 trim
Xshape ref_t ref_tb ref_inj ref_injb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper
Xtrim_pfd ref_pfd low low low low low low high ref_pfd_t ref_pfd_tb vdd 0 trim
Xshape_pfd ref_pfd_t ref_pfd_tb ref_pfd_s ref_pfd_sb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper
Cdummy_pfd ref_pfd_s 0 {15*fin_cap}
Cdummy_pfdb ref_pfd_sb 0 {19*fin_cap}

* PUMP
Xpfd ref_pfd_s fb winb pen low low up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vbn_cp vbp_cp vctrl vdd 0 cp
Xbias vctrl low en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd 0 bias

* RING
Xmux p3 n3 ref_inj ref_injb sel selb p0 n0 vbn vbp vdd 0 inj_mux
Xstage1 n0 p0 p1 n1 vbn vbp vdd 0 ring_stage
Xstage2 p1 n1 p2 n2 vbn vbp vdd 0 ring_stage
Xstage3 p2 n2 p3 n3 vbn vbp vdd 0 ring_stage
Xband_p0 p0 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_n0 n0 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_p1 p1 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_n1 n1 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_p2 p2 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_n2 n2 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_p3 p3 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_n3 n3 b0 b1 b2 b3 b4 vdd 0 band_bank
Cdummy_p0 p0 0 {tap_cap}
Cdummy_n0 n0 0 {tap_cap}

* TAPS
Xdiv16 p3 n3 p1 n1 low inj_en sel selb win winb fb div q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 div16
Xsign_det p3 n3 ref_inj ref_injb win early valid vdd 0 sign_det
Xoutbuf p2 n2 clk_out vdd 0 outbuf
Csample clk_out 0 {64*fin_cap}

* CONTROLLER INPUT LOADS
Cref_clk ref_clk 0 1f
Cdiv div 0 1f
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cq4 q4 0 1f
Cq5 q5 0 1f
Cq6 q6 0 1f
Cq7 q7 0 1f
Cearly early 0 1f
Cvalid valid 0 1f

* START
* One edge travels the ring from the start, so it cannot come up on a harmonic.
.ic v(p0)={vdd} v(n0)=0 v(p1)={vdd} v(n1)=0 v(p2)=0 v(n2)={vdd} v(p3)=0 v(n3)={vdd}
.ic v(vctrl)={vctrl_start}

.control
set noaskquit
set num_threads=1

* TARGETS
let f_target = 4e9
let ki_target = 0.012
let bandwidth_limit = 2e6
let lock_limit = 2e-12
let phase_step = 20e-12
let neutral_probe = 15e-12
let check_cycles = 4
let freq_step = 1e-3
let half = vdd/2
let t_out = 1/f_target

* KEPT ACROSS RUNS
* Each kept value is element 0 of a two-element vector in the const plot,
* because ngspice will not index a scalar and a plain let in a later run
* makes a new vector in that run's plot.
let f_corner = vector(4)
let f_range = vector(4)
let band_try = vector(2)
let band_code = vector(2)
let band_ends = vector(2)
let v_near = vector(2)
let f_near = vector(2)
let kv = vector(2)
let vctrl_lock = vector(2)
let f_lock = vector(2)
let window_open = vector(2)
let selected = vector(2)
let latency = vector(2)
let base_delay = vector(2)
let base_error = vector(2)
let offset = vector(2)
let trim_setting = vector(2)
let icp_code = vector(2)
let ki = vector(2)
let run_vctrl = vector(2)
let run_delay = vector(2)
let run_select = vector(2)
let run_stop = vector(2)
let base_edge = vector(2)
let probe_error = vector(2)
let probe_shift = vector(2)
let coupling = vector(2)
let neutral = vector(2)
let failures = vector(2)
let unlocked = vector(2)

* BAND LAW FROM THE END BANDS
* 1/f is taken as linear in the switched capacitance between bands 0 and 31.
foreach k 0 1 2 3
  let setting = 31*floor($k/2)
  alterparam band=$&setting
  let setting = 0.15 + 0.35*($k - 2*floor($k/2))
  alterparam vctrl_start=$&setting
  reset
  save v(p3)
  tran 1p 4.6n 0 1p uic
  let period4 = -1
  meas tran period4 trig v(p3) val=$&half rise=3 targ v(p3) val=$&half rise=7 > /dev/null
  if period4 > 0
    let f_corner[$k] = 4/period4
  else
    let failures[0] = failures[0] + 1
  end
end
let cap_total = band_cap_b0 + band_cap_b1 + band_cap_b2 + band_cap_b3 + band_cap_b4
let best_error = 1e9
let candidate = 0
while candidate < 32
  let share = (candidate - 2*floor(candidate/2))*band_cap_b0 + (floor(candidate/2) - 2*floor(candidate/4))*band_cap_b1
  let share = share + (floor(candidate/4) - 2*floor(candidate/8))*band_cap_b2 + (floor(candidate/8) - 2*floor(candidate/16))*band_cap_b3
  let share = (share + floor(candidate/16)*band_cap_b4)/cap_total
  let f_slow = 1/(1/f_corner[0] + share*(1/f_corner[2] - 1/f_corner[0]))
  let f_fast = 1/(1/f_corner[1] + share*(1/f_corner[3] - 1/f_corner[1]))
  let band_error = abs(ln(sqrt(f_slow*f_fast)/f_target))
  if band_error < best_error
    let best_error = band_error
    let band_try[0] = candidate
  end
  let candidate = candidate + 1
end

* BAND WHOSE FINE RANGE IS CENTRED NEAREST 4 GHZ
* The chosen band and its neighbour towards 4 GHz are measured at both ends of vctrl,
* and the one whose range has its geometric centre nearest 4 GHz is kept.
foreach k 0 1 2 3
  let setting = band_try[0]
  if $k = 2
    let centre = sqrt(f_range[0]*f_range[1])
    let band_try[1] = band_try[0] - 1 + 2*(centre gt f_target)
    if (band_try[1] < 0) | (band_try[1] > 31)
      let band_try[1] = band_try[0]
    end
  end
  if $k > 1
    let setting = band_try[1]
  end
  alterparam band=$&setting
  let setting = 0.15 + 0.35*($k - 2*floor($k/2))
  alterparam vctrl_start=$&setting
  reset
  save v(p3)
  tran 1p 4.6n 0 1p uic
  let period4 = -1
  meas tran period4 trig v(p3) val=$&half rise=3 targ v(p3) val=$&half rise=7 > /dev/null
  if period4 > 0
    let f_range[$k] = 4/period4
  else
    let failures[0] = failures[0] + 1
  end
end
let band_code[0] = band_try[0]
let band_ends[0] = f_range[0]
let band_ends[1] = f_range[1]
if abs(ln(sqrt(f_range[2]*f_range[3])/f_target)) < abs(ln(sqrt(f_range[0]*f_range[1])/f_target))
  let band_code[0] = band_try[1]
  let band_ends[0] = f_range[2]
  let band_ends[1] = f_range[3]
end
let setting = band_code[0]
alterparam band=$&setting

* VCTRL FOR 4.000 GHZ
* The first guess inverts the bias tuning curve, on which the ring frequency is close
* to linear. Two runs 10 mV apart then give the local gain, and a third checks the result.
let tune_low = bias_tune_gain*ln(1 + exp((0.15 - bias_tune_onset)/bias_tune_slope))^2
let tune_low = tune_low/(1 + tune_low)
let tune_high = bias_tune_gain*ln(1 + exp((0.5 - bias_tune_onset)/bias_tune_slope))^2
let tune_high = tune_high/(1 + tune_high)
let tune = tune_low + (f_target - band_ends[0])/(band_ends[1] - band_ends[0])*(tune_high - tune_low)
let v_near[0] = bias_tune_onset + bias_tune_slope*ln(exp(sqrt(tune/(1 - tune)/bias_tune_gain)) - 1)
let v_near[1] = v_near[0] + 0.01
foreach k 0 1 2
  if $k < 2
    let setting = v_near[$k]
  else
    let kv[0] = (f_near[1] - f_near[0])/(v_near[1] - v_near[0])
    let vctrl_lock[0] = v_near[0] + (f_target - f_near[0])/kv[0]
    let setting = vctrl_lock[0]
  end
  alterparam vctrl_start=$&setting
  reset
  save v(p3)
  tran 1p 3.4n 0 1p uic
  let period8 = -1
  meas tran period8 trig v(p3) val=$&half rise=3 targ v(p3) val=$&half rise=11 > /dev/null
  if period8 > 0
    if $k < 2
      let f_near[$k] = 8/period8
    else
      let f_lock[0] = 8/period8
    end
  else
    let failures[0] = failures[0] + 1
  end
end
let setting = vctrl_lock[0]
alterparam vctrl_start=$&setting

* A failed measure keeps its old value, so nothing is computed past one.
if failures[0] > 0
  let figure = failures[0]
  echo "failed_measures = $&figure"
  quit 1
end

* WINDOW WITH INJECTION OFF
alterparam trim_code=64
alterparam ref_delay=1n
alterparam inject_on=0
alterparam pump_on=0
reset
save v(p3) v(win) v(ref_inj)
tran 1p 7.5n 0 1p uic
let opened = -1
meas tran opened when v(win)=$&half rise=1 td=3n > /dev/null
let picked = -1
meas tran picked when v(p3)=$&half rise=1 td=$&opened > /dev/null
let search = picked - ref_period/2
let reference = -1
meas tran reference when v(ref_inj)=$&half rise=1 td=$&search > /dev/null
let search = picked + (check_cycles - 0.5)*t_out
let free_edge = -1
meas tran free_edge when v(p3)=$&half rise=1 td=$&search > /dev/null
let window_open[0] = opened
let selected[0] = picked
let base_edge[0] = free_edge
if (opened < 0) | (picked < 0) | (reference < 0) | (free_edge < 0)
  let failures[0] = failures[0] + 1
  let figure = failures[0]
  echo "failed_measures = $&figure"
  quit 1
end
let latency[0] = reference - 1e-9

* GATE OFFSET AND NEUTRAL POINT WITH INJECTION ON
* Two windows with the pump off, the reference first on the selected ring edge and then
* neutral_probe later. In the first the pfd balances when the ring edge leads ref_inj by the
* replica path's lead at the pfd, the gate delays included. The shift of a ring edge a few
* cycles on gives S_c and the error at which injection moves the ring not at all.
let base_delay[0] = selected[0] - latency[0]
if base_delay[0] < 0.2e-9
  let base_delay[0] = base_delay[0] + ref_period
end
let setting = window_open[0] - t_out
alterparam inject_start=$&setting
alterparam inject_on=1
foreach k 0 1
  let setting = base_delay[0] + $k*neutral_probe
  alterparam ref_delay=$&setting
  reset
  save v(p3) v(win) v(fb) v(ref_inj) v(ref_pfd_s) v(xpfd.edge)
  let setting = selected[0] + (check_cycles + 1)*t_out
  tran 1p $&setting 0 1p uic
  let search = window_open[0] - 10e-12
  let ring = -1
  let gated_fb = -1
  let replica = -1
  let gated_ref = -1
  let reference = -1
  let moved_edge = -1
  meas tran ring when v(p3)=$&half rise=1 td=$&search > /dev/null
  meas tran gated_fb when v(fb)=$&half rise=1 td=$&search > /dev/null
  meas tran replica when v(ref_pfd_s)=$&half rise=1 td=$&search > /dev/null
  meas tran gated_ref when v(xpfd.edge)=$&half rise=1 td=$&search > /dev/null
  meas tran reference when v(ref_inj)=$&half rise=1 td=$&search > /dev/null
  let search = selected[0] + (check_cycles - 0.5)*t_out
  meas tran moved_edge when v(p3)=$&half rise=1 td=$&search > /dev/null
  if (ring < 0) | (gated_fb < 0) | (replica < 0) | (gated_ref < 0) | (reference < 0) | (moved_edge < 0)
    let failures[0] = failures[0] + 1
    let figure = failures[0]
    echo "failed_measures = $&figure"
    quit 1
  end
  let probe_error[$k] = ring - reference
  let probe_shift[$k] = moved_edge - base_edge[0]
  if $k = 0
    let base_error[0] = ring - reference
    let offset[0] = (gated_ref - replica) - (gated_fb - ring) - (reference - replica)
  end
end

* TRIM
* Injection pulls the error to the neutral point within a few cycles and the pump, far more
* slowly, to the pfd balance. The trim puts the balance on the neutral point rather than on
* the mid-supply crossing, so the two do not pull against each other.
let coupling[0] = -(probe_shift[1] - probe_shift[0])/(probe_error[1] - probe_error[0])
let neutral[0] = probe_error[0] + probe_shift[0]/coupling[0]
let trim_setting[0] = 64 + floor((offset[0] - neutral[0])/trim_step + 0.5)
if trim_setting[0] < 0
  let trim_setting[0] = 0
end
if trim_setting[0] > 127
  let trim_setting[0] = 127
end
let setting = trim_setting[0]
alterparam trim_code=$&setting

* PUMP CODE FOR THE INTEGRAL GAIN
* K_i = T_out K_v I_cp T_ref / C per reference cycle, nearest 0.012 on a log scale and
* no higher than the gain of a 2 MHz tracking bandwidth, about 2 pi 2 MHz S_c T_ref.
let droop = tanh(vctrl_lock[0]/pump_headroom)/tanh(pump_vctrl_ref/pump_headroom)
let currents = vector(8)
let currents[0] = pump_current0
let currents[1] = pump_current1
let currents[2] = pump_current2
let currents[3] = pump_current3
let currents[4] = pump_current4
let currents[5] = pump_current5
let currents[6] = pump_current6
let currents[7] = pump_current7
let ki_limit = 2*pi*bandwidth_limit*coupling[0]*ref_period
let best_error = 1e9
let k = 0
while k < 8
  let gain = t_out*kv[0]*currents[k]*droop*ref_period/pump_cap
  if (abs(ln(gain/ki_target)) < best_error) & (gain <= ki_limit)
    let best_error = abs(ln(gain/ki_target))
    let icp_code[0] = k
    let ki[0] = gain
  end
  let k = k + 1
end
if best_error > 1e8
  echo "no pump code meets the bandwidth limit"
  quit 1
end
let setting = icp_code[0]
alterparam icp=$&setting

* CODES
let figure = band_code[0]
echo "band = $&figure"
let figure = trim_setting[0]
echo "trim = $&figure"
let figure = icp_code[0]
echo "icp = $&figure"
let figure = vctrl_lock[0]
echo "vctrl_v = $&figure"
let figure = band_ends[0]/1e9
echo "band_low_ghz = $&figure"
let figure = band_ends[1]/1e9
echo "band_high_ghz = $&figure"
let figure = f_lock[0]/1e9
echo "f_start_ghz = $&figure"
let figure = kv[0]/1e9
echo "kv_ghz_per_v = $&figure"
let figure = ki[0]
echo "ki_per_cycle = $&figure"
let figure = ki[0]/(2*pi*coupling[0]*ref_period)/1e6
echo "bandwidth_mhz = $&figure"
let figure = offset[0]*1e12
echo "gate_offset_ps = $&figure"
let figure = neutral[0]*1e12
echo "neutral_ps = $&figure"
let figure = coupling[0]
echo "coupling = $&figure"

* CLOSED LOOP
* Run 1 starts on frequency with the ring 20 ps late at the mux, run 2 starts in phase
* and 0.1 % fast. The reference is placed from the window run with injection on, moved
* by the trim, and in run 2 also by the earlier ring edge of the faster start.
foreach run 1 2
  if $run = 1
    set name_start = start_error_ps
    set name_settle = settle_ns
    set name_final = final_error_ps
    set name_neutral = final_from_neutral_ps
    set name_worst = worst_error_ps
    set name_vctrl = vctrl_shift_mv
    set name_locked = locked
    let run_vctrl[0] = vctrl_lock[0]
    let target = phase_step
    set cycles = 20
    let early = 0
  else
    set name_start = freq_start_error_ps
    set name_settle = freq_settle_ns
    set name_final = freq_final_error_ps
    set name_neutral = freq_final_from_neutral_ps
    set name_worst = freq_worst_error_ps
    set name_vctrl = freq_vctrl_shift_mv
    set name_locked = freq_locked
    let run_vctrl[0] = vctrl_lock[0] + freq_step*f_target/kv[0]
    let target = 0
    set cycles = 80
    let early = selected[0]*freq_step/(1 + freq_step)
  end
  let run_select[0] = selected[0] - early
  let run_delay[0] = base_delay[0] + base_error[0] - target - (trim_setting[0] - 64)*trim_step - early
  let setting = run_vctrl[0]
  alterparam vctrl_start=$&setting
  let setting = run_delay[0]
  alterparam ref_delay=$&setting
  let setting = window_open[0] - early - t_out
  alterparam inject_start=$&setting
  alterparam inject_on=1
  alterparam pump_on=1
  reset
  save v(p3) v(ref_inj) v(clk_out) v(vctrl)
  let run_stop[0] = run_select[0] + ($cycles + 0.5)*ref_period
  let setting = run_stop[0]
  tran 1p $&setting 0 1p uic
  let stop_time = run_stop[0]

  * FREE-RUNNING FREQUENCY BEFORE THE FIRST WINDOW
  let free_period = -1
  meas tran free_period trig v(p3) val=$&half rise=3 targ v(p3) val=$&half rise=11 > /dev/null
  if free_period < 0
    let failures[0] = failures[0] + 1
  end

  * ERROR AT THE MUX
  let edges = $cycles + 1
  let ref_edge = vector(edges)
  let error = vector(edges)
  let missing = 0
  let k = 0
  while k < edges
    let search = run_select[0] + k*ref_period - ref_period/2
    let reference = -1
    meas tran reference when v(ref_inj)=$&half rise=1 td=$&search > /dev/null
    let search = reference - 0.5*t_out
    let ring = -1
    meas tran ring when v(p3)=$&half rise=1 td=$&search > /dev/null
    if (reference < 0) | (ring < 0)
      let failures[0] = failures[0] + 1
    end
    let ref_edge[k] = reference
    let error[k] = ring - reference
    if ring - reference > 0.5*t_out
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
  meas tran last_edge when v(p3)=$&half rise=1 td=$&search > /dev/null
  let search = stop_time - 0.1e-9
  let vctrl_end = -1
  meas tran vctrl_end find v(vctrl) at=$&search > /dev/null
  if (last_edge < 0) | (vctrl_end < 0)
    let failures[0] = failures[0] + 1
  end

  * VERDICT
  if failures[0] > 0
    echo "$name_locked = 0"
    let figure = failures[0]
    echo "failed_measures = $&figure"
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
  let lock = 0
  if (missing = 0) & (miscounts = 0) & (worst <= lock_limit)
    let lock = 1
  end

  if $run = 2
    let figure = (1/free_period/(f_lock[0]/8) - 1)*100
    echo "freq_start_offset_pct = $&figure"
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
  let figure = (error[last] - neutral[0])*1e12
  echo "$name_neutral = $&figure"
  let figure = worst*1e12
  echo "$name_worst = $&figure"
  let figure = (vctrl_end - run_vctrl[0])*1e3
  echo "$name_vctrl = $&figure"
  echo "$name_locked = $&lock"
  if lock = 0
    let unlocked[0] = unlocked[0] + 1
  end
end
if unlocked[0] > 0
  quit 1
end
.endc

.end
