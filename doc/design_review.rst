Design review
=============

The plan (Gibrax architecture) was reviewed before any circuit was drawn, from the specification and the plan alone, by working concrete cases through the plan's own loop equations. No circuit simulation was run for the review. Every finding changed the plan, and the first transistor loop is built to the changed plan.

The last column names the test or run that covers each finding. Where a bench is not built yet, the column says so plainly. Each such bench or row stands in ``signoff/pending`` until it runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - TRACK counted div (ring/16), one count in 128 cycles is 0.78%. INJECT could inherit up to 1.08% of frequency error against the 0.53% that injection holds, and the error passes the T/4 window edge within four cycles.
     - high
     - div16 is a Johnson counter and gives its state q[7:0], which the controller samples each reference cycle, so TRACK counts ring cycles (0.05% in 128 cycles). TRACK steps are one window long. Lock is qualified on valid and a balanced early.
     - div16 gives q0 to q7 (div16 bench). The logic bench locks from reset on the tt, ss and ff sets at 200, 250 and 300 MHz, with TRACK counting ring cycles from q, and runs ALIGN with both residual signs over 8 restart phases.
   * - R2
     - TRACK had no exit. At ss a band whose fine range stops at 4.71 GHz holds vctrl on its rail and nothing sets cal_fail.
     - high
     - TRACK times out after 2048 cycles, retries one band over, then sets cal_fail.
     - Logic bench on the tt, ss and ff sets: TRACK timeout and retry one band over (the band chosen at 250 MHz made unable to reach), and a reference that no band reaches (cal_fail with injection off).
   * - R3
     - sign_det compared ref_inj with fb, which lags p3 by the window gate, so the trim balanced the wrong edge (10 to 15 ps of static error).
     - high
     - sign_det takes p3/n3 at the mux input and ref_inj/ref_injb, each through an identical gate, armed by the window.
     - Built so in the first loop. The spe bench prints the error at zero mismatch at every corner: +0.02, −0.56 and +0.31 ps at tt, ss and ff on its pair deck.
   * - R4
     - A sign-only trim can freeze a full step from balance, and 63 steps of 0.5 ps give only 31.5 ps of range.
     - high
     - 7-bit trim, step 0.35 to 1.0 ps, range of at least 40 ps.
     - trim bench at tt (every code). Corners and the spe bench are not run yet.
   * - R5
     - TRIM voted within 16 cycles of a step, but a trim step reaches the detector only through the integral path (35 cycles at tt, 55 at ss), so the code overshoots.
     - high
     - Successive approximation with each vote taken 3·S_c/K_i cycles after its step (128 by default).
     - Logic bench on the tt, ss and ff sets: TRIM from −20 to +20 ps at 300 MHz. The fault trim_vote_before_wait (votes taken before the wait) fails the logic bench.
   * - R6
     - On loss of reference, the next fb sets DN and nothing resets it, so vctrl slews about 90 mV before lor is seen.
     - high
     - The PFD is also held in reset while the window is closed. lor drops pen and inj_en from the div domain and restarts the sequence at TRACK.
     - pfd_cp bench, reference stopped for 10 cycles, at tt, ss and ff (row pump_on_lost_reference). Logic bench on the tt, ss and ff sets at 200, 250 and 300 MHz: reference stopped for 10 cycles and restarted, lor held until acknowledged, restart at TRACK. Its inject_start case starts the loop in INJECT from LOCKED and eight times from a reset with the reference running, and lor must stay low for 64 reference cycles.
   * - R7
     - sel placed by a fixed delay after p3 closes 46 ps late at ff and 200 MHz.
     - high
     - The window is retimed by p1 and n1, a quarter period either side of p3, with each edge within ±(T/4 − t_edge/2).
     - div16 bench and inject bench at 4.8 GHz at tt, ss and ff (rows div16_open_margin, div16_close_margin, select_open_margin, select_close_margin). inject_wire_scale 2 and a delayed-sel fault are not run.
   * - R8
     - Sixteen binary bands span at most 1.79 times, and no lowest-band frequency serves both ff and ss.
     - high
     - 5-bit band bank.
     - ring bench at tt, ss and ff, all 32 codes. Crossings are not run yet.
   * - R9
     - An S_c window up to 0.46 gives 0.1013 of the reference, above the row's 0.1.
     - medium
     - S_c aimed at 0.39 and held within 0.34 to 0.44, with the exact discrete-time 3 dB point.
     - Unit tests of the conversion. inject bench at tt, ss and ff (row phase_step_bandwidth): S_c 0.37 to 0.44 over steps of ±2, ±5 and ±20 ps.
   * - R10
     - One single-ended ref on both injection legs flips outn's leg a quarter period early and leaves a runt.
     - medium
     - The trim's last stage gives ref_inj and ref_injb with matched delays.
     - trim bench (row trim_pair_skew) and inject bench (row select_runt) at tt, ss and ff.
   * - R11
     - The lock run from reset of the sequence needs hours of CPU, and signoff stops a bench at 30 minutes unless it sets its own.
     - medium
     - The lock run starts in INJECT from preset vctrl and trim with a 20 ps phase error. The device-step cost is measured first and each command bench sets its minutes.
     - ``make cost`` and the lock bench's own timing, both in the README.
   * - R12
     - The tracking bandwidth reaches 2.06 MHz at ff and 2.57 MHz at 200 MHz in.
     - medium
     - Aim at 1.2 MHz and hold K_i within a factor of 1.5 with icp.
     - model bench (row tracking_bw, the worst of 200, 250 and 300 MHz at the icp that the controller picks): 1.41, 1.48 and 1.25 MHz at tt, ss and ff.

Second review
-------------

A second reading of the plan and the specification found five more cases, with no simulation. All five held for the plan as it then stood. The loop bench's settling run now covers S5.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - div16 had a single window pair, so turning injection off also removed the window that arms sign_det and times the pump steps. TRACK could not step the pump and ALIGN never saw valid.
     - high
     - div16 gives two matched pairs from one retimed window: win/winb running free to sign_det and the pfd, and sel/selb gated by inj_en to the mux.
     - div16 bench at tt (sel held low with inj_en low while win runs), a row of the project's configuration.
   * - S2
     - The Johnson counter had no clear. From an illegal power-up state it decodes more than one window in 16 cycles, and the band search reads a wrong count.
     - high
     - align is an asynchronous clear of all eight stages. The controller must hold it through RESET.
     - div16 bench (cleared from an illegal state, row counter_clear) at tt, ss and ff. Logic bench: the counter started in illegal states, with align held through RESET.
   * - S3
     - The smallest ALIGN pump step (3.75 µA for one 125 ps window into 4 pF) moves the drift by only 0.18 ps a cycle, against up to 4 ps a cycle of TRACK residual, so early may never change sign.
     - high
     - The ALIGN frequency step must exceed the TRACK residual (about 0.15%, at a higher icp). Both residual signs are to be tested over all restart phases.
     - Logic bench on the tt, ss and ff sets: ALIGN with both residual signs over 8 restart phases.
   * - S4
     - Nothing sets icp for the corner and reference, so K_i leaves its factor of 1.5 and the trim's votes can come before the loop has settled.
     - medium
     - The controller measures the frequency change of a pump step in TRACK and sets icp and the vote wait from it, with redundancy in the trim search.
     - Logic bench on the tt, ss and ff sets at 200, 250 and 300 MHz: K_i 0.0091 to 0.0117, a spread of 1.28 against at most 1.5.
   * - S5
     - No ngspice run shows the transistor detector and pump settling the loop at ss or ff. In a ten-cycle run injection makes nearly all the correction, so a weak pump passes.
     - medium
     - The loop bench runs the settling deck at every corner with transistor pfd, cp, bias and mux and a fitted oscillator and divider, and loop.locked depends on it.
     - The loop bench's settling run (transistor pfd, cp, bias, mux, reference path and output buffer around the ring and div16 fitted at the corner, behavioural sign_det, the controller in d_cosim), from 20 ps late at tt, ss and ff. In the first runs of it the error settled to −1.56, 1.18 and −0.45 ps, and the pump's charge per ps of error read 0.93 to 1.06 of its fitted current, with the right sign. At ss injection alone stalls near the mux's neutral point and only the pump brings the error under 2 ps. loop.locked takes its verdict. In the CI run of 2026-12-21 (commit fd9bdd0), with the ring placed within 100 ppm of 4 GHz, the run ended at −1.67, +0.64 and −2.12 ps at tt, ss and ff. The ff miss is the deck's own charge balance, 2.3 ps from the goal its fb gate is placed to (lock_corners on the pending list).

Review of the reference shaper
------------------------------

The first transistor loop showed that the mux's neutral point sat 12 ps from the mid-supply crossing (see the design failures). The plan was changed: a dummy leg in the mux keeps p3's load the same in the window, and the reference passes through a copy of a ring stage (ref_shaper) on its way to the mux and the detector, and through a second copy on its way to the PFD. The changed plan was read again against the specification, with the same rules as before and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A threshold offset becomes ΔV over the edge's slew, and the shaped reference edge (36 ps) is slower than the trim's was (7 ps). Scaled from the detector's per-device sensitivities, its offset grows from 0.68 to about 0.85 ps σ, and the static error to about 5 ps at 4σ against 3 ps.
     - high
     - None yet. The detector's offset is to be cancelled by swapping its inputs through matched pass gates and trimming to the mean of two searches, which costs about 260 more TRIM cycles.
     - The spe bench, driving sign_det from a loaded ring and a ref_shaper. Not built.
   * - T2
     - The whole deck has 723 devices, not 400, and the lock run costs about 2 CPU minutes a reference cycle, so the lock bench needs about 56 minutes and CI over an hour on eight cores.
     - medium
     - The README records the measured counts and times, and the lock bench sets its own minutes. The loop bench is to use the two-run form (behavioural settling, then ten transistor cycles) and start its vctrl search from the ring fit.
     - The lock bench's CPU figure, printed on every run.
   * - T3
     - K_v is 3.4, 1.3 and 2.9 GHz/V at tt, ss and ff, so at one icp K_i varies 2.6 times. At ss a vote taken 128 cycles after a step still sees 8.5% of it, and the trim can freeze 2.7 ps from balance.
     - medium
     - The controller sets icp from the frequency change of its own TRACK pump steps, for equal K_i at every corner, or scales the vote wait with the reference period.
     - Logic bench: TRIM from −20 to +20 ps on the ss set at 300 MHz, with icp chosen in TRACK.
   * - T4
     - With ring-shaped reference edges S_c follows the fin share. At 7 of 15 p-fins it could pass 0.44 at ff, and the exact 3 dB point reaches 0.1 of the reference at S_c = 0.456.
     - low
     - Measured 0.39 to 0.43 at tt over steps of −17 to +24 ps. If the inject bench finds more than 0.44 at ff, the legs go to 6 p-fins.
     - inject bench at tt, ss and ff: S_c reaches 0.443 at ff for the +20 ps step, over the 0.44 at which the legs were to go to 6 p-fins. The n legs went to 4 fins instead, and the bandwidth there is 0.096 of the reference against 0.1.
   * - T5
     - The spe bench seeds mismatch only on pfd, cp, sign_det and inj_mux. 10 mV on a shaper's starving device moves its edge by about 4% of T/8, so the two shapers differ by about 2.6 ps σ, which the trim must absorb and which is never tested.
     - low
     - The spe bench seeds both shapers and both trims too.
     - spe bench. Not built.

Checked in that reading and found consistent: the shaper's delay cancels between the PFD's balance and the mux's, supply jitter (9.3 ps at 4 GHz, 11.6 ps at 3.2 GHz), the shaper's share of random jitter, the spur with T1's error (−40.6 dBc), power (8 µW more), the start-up modes, and the window at 4.8 GHz.

Review of the typical loop
--------------------------

The first transistor loop was read as at a design review: the landed netlists, the benches, the lock waveforms, and the block figures at tt, ss and ff from a whole ``signoff run`` on a clean clone. No simulation was made for the reading itself. V4, V8, V9, V11 and V12 belong to the loop at every corner and were taken up with it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ref_shaper left its pair 9.2 ps apart against the ring's 4.2 ps, so each mux leg saw about 2.5 ps of opposite offset, and the lock error read +1.58 ps at the pairs' crossings but −1.30 ps from p3 to ref_inj.
     - high
     - The shaper's own p starving (37 fins) and p inverter (12 fins) match its pair's skew to the ring's, and it takes its bias through 100 kΩ into a tap of its own (V13).
     - shaper bench (row reference_pair_skew, within ±1 ps): 0.02, −0.23 and +0.45 ps at tt, ss and ff. Lock bench at tt (row lock_reading_gap, at most 0.5 ps): the two readings of the error differ by at most 0.26 ps over the last 8 cycles.
   * - V2
     - Injection legs of 7 of 15 p-fins gave S_c 0.472 on the top, a bandwidth of 1/9.5 of the reference, outside 1/16 to 1/10.
     - high
     - Injection legs of 7 p-fins and 4 n-fins against main legs of 8 and 8, sized on the inject bench.
     - inject bench (row phase_step_bandwidth) at tt, ss and ff, steps of ±2, ±5 and ±20 ps: S_c 0.37 to 0.44, bandwidth 0.076 to 0.090, 0.079 to 0.082 and 0.075 to 0.096 of the reference. The +20 ps step at ff is the closest to the limit.
   * - V3
     - The lock row passed with 1.81 ps against 2 ps on a trim code taken from the behavioural loop.
     - high
     - The lock bench holds the band, trim and icp that the controller's RTL picks on the set fitted at tt (``model/codes_tt.txt``, written by ``make codes``), and prints where they came from.
     - model bench at tt (row codes_current: the RTL's pick on this run's fit equals the held codes). Lock bench at tt with band 9, trim 58 and icp 3.
   * - V4
     - The sign detector's offset was estimated at 0.59 ps σ, over its 1.5 ps share of the static phase error at 4σ.
     - high
     - None yet. Under 30 seeded draws the detector flips with 0.59, 0.81 and 0.46 ps σ at tt, ss and ff (2.4, 3.3 and 1.9 ps at 4σ), over its share. Each input device on a ring-speed edge (about 20 mV/ps) adds 0.3 to 0.5 ps, and a larger device carries the same 10 mV σ, so sizing does not help. Swapping the detector's inputs on alternate votes would cancel it, and needs a change to the trim's vote. Open (static_phase_error on the pending list).
     - spe bench (row static_phase_error) at tt, ss and ff, the detector's share printed on its own.
   * - V5
     - The behavioural fit kept mux_leg_sat, mux_pass_lag, tap_fin_cap and the ring map from earlier fits, and its band law picked band 11 where the ring bench gave 10.
     - high
     - Every parameter of the model is fitted in the model bench's own run at its corner, from the ring, inject, trim, pump-step and offset runs that it makes there. Nothing is carried between runs or typed in.
     - model bench at tt, ss and ff (``params.txt`` of each run). ``make behavioural`` at tt runs the model bench itself, adds only the ref_buf, outbuf and bias-sweep runs and the fb gate read from the model bench's latency run, and holds the codes that the controller locked with on that set (band 9, trim 58, icp 3 at 0.270 V, equal to ``model/codes_tt.txt``), with no band law of its own. From +20 ps its loop settles in 16 ns to −0.02 ps from the PFD's balance.
   * - V6
     - The ring bench swept 14 of the 32 band codes, so band_overlap judged only 10 of the 31 adjacent pairs.
     - medium
     - The bench sweeps all 32 codes at vctrl 0.15 and 0.50 V at every corner, in Gray order, each reading taken once its last three periods agree within 2·10⁻⁴.
     - ring bench (band_overlap) at tt, ss and ff: least overlap 31.2, 15.0 and 47.4%.
   * - V7
     - The PFD's reset pulse was 48.9 ps at ss against the 40 ps it was sized for.
     - medium
     - The set node pull-ups and the slow edges of the switch drivers were resized for about 28 ps at tt, which holds every corner inside 20 to 40 ps.
     - pfd_cp bench (row pfd_reset): 27.9, 37.9 and 21.3 ps. model bench at 4.8 GHz with div16's own window (row pfd_close_margin): the pulse ends 12.1, 6.1 and 14.7 ps before the window closes.
   * - V8
     - The pump is matched only to its replica, and 10 mV σ at the bias diodes' overdrive gives about 12 ps σ of PFD offset at icp 1.
     - high
     - Worse than estimated: 30 seeded draws on pfd, cp and bias at tt (icp 3) put the PFD and pump balance at −30 ps mean and 63 ps σ, 281 ps at 4σ, because the undriven dump node ran to a rail once the sources differed. The pump's p source is now servoed on its own dump node (with a 20 kΩ and 500 fF zero), and the replica is gone. The same draws then give −1.3 ps mean and 6.7 ps σ at tt, and 24.8 ps at 4σ at ss, inside the trim's ±31 ps. Open: the bias block's pump current falls to a few percent of nominal in 2 of 30 draws at tt, and at ff and icp 1 the servo's amplifier saturates, so 2 and 6 draws run the trim to an end.
     - spe bench at tt, ss and ff (pump_offset figures). pfd_cp bench at tt, ss and ff on the new pump: pfd_reset 27.9, 37.9 and 21.3 ps, cp_match at most 0.004%, pump_on_lost_reference 1.07, 0.96 and 1.39 mV.
   * - V9
     - The div16 bench loads sel, selb and fb with fewer fins than the mux and the PFD hang on them, and drives p1 and n1 with faster edges than the ring's.
     - medium
     - The bench loads each output with its next stage on the top (sel and selb with the mux, fb and winb with the PFD, win with the detector, q[7:0] with the kit's flip-flop inputs, div with a clock buffer, each over 1 fF) and drives p1, n1, p3 and n3 from copies of the ring's stages at the 4.8 GHz operating point, so p1 rises in 57 ps and falls in 29 to 36 ps, as p3 does in the ring. The ss closing margin then fell to −0.3 ps, so the devices that close sel and selb are 2 fins. Those that close win and winb stay at 1 fin, since winb's close is the PFD's window.
     - div16 bench at tt, ss and ff: open margins 11.1, 6.8 and 14.1 ps, close margins 6.5, 2.4 and 9.7 ps. Inject bench after the change: select margins 13.5, 11.0 and 15.3 ps open, 14.7, 13.2 and 16.0 ps close.
   * - V10
     - The pfd_cp bench biased the pump from ideal 30 µA sources at full scale, while the loop runs it from the bias block at icp 1.
     - medium
     - The bench biases the pump from the bias block at every icp code the loop uses. The p source, its replica, the servo mirror and the p pair are rvt, since with the bias block at low codes the servo's p half ran in triode.
     - pfd_cp bench at tt, ss and ff: up/down match 0.61, 2.24 and 0.28% (row cp_match), gain of each code against code 0 printed.
   * - V11
     - The sign_det bench drives perfect complementary pairs, so its flip point is zero by symmetry.
     - medium
     - The bench drives the detector with the ring's own p3 and n3 and with ref_inj and ref_injb from ref_buf, the trim and the shaper, with a second mux on ref_inj for the injection legs' load, and reads the flip at the pairs' differential crossings. The flip point then misses, because the shaper's pair is skewed like the ring's but not shaped like it (ring rise and fall 65 and 40 ps at tt, shaper 47 and 46 ps) and the detector's inputs trip on each signal alone. Open (sign_det_flip_point and sign_det_resolution on the pending list).
     - sign_det bench at tt, ss and ff: flip point +0.43, −0.81 and +0.74 ps at the crossings, resolution 1.0 ps at each corner, both rows missed.
   * - V12
     - The lock run showed the injection's correction but not the pump's, so a dead or reversed pump would pass.
     - high
     - The loop bench's transistor run starts the whole deck in lock at the controller's band and icp and the trim found on that deck, 0.1% fast, and moves the reference 10 ps later at cycle 6 of 11. It requires exactly 16 output cycles in every reference cycle, a correction of at least a tenth of the step in the next cycle, and vctrl moving back toward its 4 GHz value within 20% of the model's rate for the run's own errors. The settling run shows the pump at work too (vctrl excursion and net charge printed). With the model's pump at I_cp/C the run at tt moved vctrl 1.21 times as fast, because within a few ps of balance the pump is steeper (the offset runs read 1.22, 1.22 and 1.21 times I_cp/C at tt, ss and ff). The model bench now fits that gain from the offset runs at each corner (``pump_gain_balance``), and the model's K_i and the pump's pull take it. The block models of the controller's RTL keep I_cp/C, since none of the codes depends on it and they give the longer lock time.
     - loop bench at tt, ss and ff, wire scales 1 and 2 (``locked_transistor``, ``vctrl_rate_ratio``, ``correction``). ``signoff sim signoff/gibrax.toml loop --corner tt`` after the fit took the gain (2026-12-21, schematic): vctrl_rate_ratio 0.99 against 1.21 before, model_error_pct 5.6%, locked 1. Model bench at tt, ss and ff: tracking_bw 1.77, 1.87 and 1.56 MHz, supply jitter, lock time and the codes at tt unchanged. The CI run's figures are in the README's results table.
   * - V13
     - In the typical lock run the cycle across each reference edge ran 2.8 ps short and the next three long, a spur of −38 dBc at twice the reference rate. Both shapers hung on the ring's undecoupled vbn and vbp.
     - high
     - A probe run found each shaper edge moving vbn and vbp by 1.5 to 1.9 mV. Each shaper takes its bias through 100 kΩ into a tap of its own with MOS capacitors equal to the ring line's gate load.
     - Short whole-top runs at tt: the spur at twice the reference rate fell from −37.2 to −47.6 dBc. Lock bench at tt: largest spur −48.1 dBc, at twice the reference rate.
   * - V14
     - signoff ran no sign_det, outbuf or ref_buf bench, since no row read them, so their figures were checked nowhere.
     - medium
     - Rows of the project's own configuration from the plan's block budgets for every block bench.
     - outbuf_duty (48 to 52% at 3.2, 4.0 and 4.8 GHz), outbuf_edge, ref_buf_skew, trim_pair_skew, pfd_reset, cp_match, div16 margins, sign_det resolution and flip point, at tt, ss and ff.
