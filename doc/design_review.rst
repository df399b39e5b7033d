Design review
=============

The plan (Gibrax architecture) was reviewed before any circuit was drawn, from the specification and the plan alone, by working concrete cases through the plan's own loop equations. No circuit simulation was run for the review. Every finding changed the plan, and the first transistor loop is built to the changed plan.

The last column names the test or run that covers each finding. Most of those benches are not built yet, and the column says so plainly. Each such bench or row stands in ``signoff/pending`` until it runs.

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
     - div16 gives q0 to q7 (div16 bench, tt). The model run entering ALIGN at +0.75% is not built (controller, block models).
   * - R2
     - TRACK had no exit. At ss a band whose fine range stops at 4.71 GHz holds vctrl on its rail and nothing sets cal_fail.
     - high
     - TRACK times out after 2048 cycles, retries one band over, then sets cal_fail.
     - Logic bench cases (ring one band short, unreachable target). Not built.
   * - R3
     - sign_det compared ref_inj with fb, which lags p3 by the window gate, so the trim balanced the wrong edge (10 to 15 ps of static error).
     - high
     - sign_det takes p3/n3 at the mux input and ref_inj/ref_injb, each through an identical gate, armed by the window.
     - Built so in the first loop. The spe bench at zero mismatch over every corner is not built.
   * - R4
     - A sign-only trim can freeze a full step from balance, and 63 steps of 0.5 ps give only 31.5 ps of range.
     - high
     - 7-bit trim, step 0.35 to 1.0 ps, range of at least 40 ps.
     - trim bench at tt (every code). Corners and the spe bench are not run yet.
   * - R5
     - TRIM voted within 16 cycles of a step, but a trim step reaches the detector only through the integral path (35 cycles at tt, 55 at ss), so the code overshoots.
     - high
     - Successive approximation with each vote taken 3·S_c/K_i cycles after its step (128 by default).
     - Model TRIM from −20 to +20 ps at tt and ss with 300 MHz in. Not built (controller, block models).
   * - R6
     - On loss of reference, the next fb sets DN and nothing resets it, so vctrl slews about 90 mV before lor is seen.
     - high
     - The PFD is also held in reset while the window is closed. lor drops pen and inj_en from the div domain and restarts the sequence at TRACK.
     - pfd_cp bench, reference stopped for 10 cycles (tt). The model case with the reference returning is not built.
   * - R7
     - sel placed by a fixed delay after p3 closes 46 ps late at ff and 200 MHz.
     - high
     - The window is retimed by p1 and n1, a quarter period either side of p3, with each edge within ±(T/4 − t_edge/2).
     - div16 bench at 4.8 GHz, tt, prints the margins. The inject bench at ss and ff, at inject_wire_scale 2, and its delayed-sel fault are not built.
   * - R8
     - Sixteen binary bands span at most 1.79 times, and no lowest-band frequency serves both ff and ss.
     - high
     - 5-bit band bank.
     - ring bench at tt. Corners and crossings are not run yet.
   * - R9
     - An S_c window up to 0.46 gives 0.1013 of the reference, above the row's 0.1.
     - medium
     - S_c aimed at 0.39 and held within 0.34 to 0.44, with the exact discrete-time 3 dB point.
     - Unit test of the conversion and the inject bench. Not built.
   * - R10
     - One single-ended ref on both injection legs flips outn's leg a quarter period early and leaves a runt.
     - medium
     - The trim's last stage gives ref_inj and ref_injb with matched delays.
     - Built so. trim bench prints the out/outb skew at tt. The inject bench's runt check is not built.
   * - R11
     - The lock run from reset of the sequence needs hours of CPU, and signoff stops a bench at 30 minutes unless it sets its own.
     - medium
     - The lock run starts in INJECT from preset vctrl and trim with a 20 ps phase error. The device-step cost is measured first and each command bench sets its minutes.
     - ``make cost`` and the lock bench's own timing, both in the README.
   * - R12
     - The tracking bandwidth reaches 2.06 MHz at ff and 2.57 MHz at 200 MHz in.
     - medium
     - Aim at 1.2 MHz and hold K_i within a factor of 1.5 with icp.
     - Model bench row at every corner and reference. Not built.

Second review
-------------

A second reading of the plan and the specification found five more cases, with no simulation. All five held for the plan as it then stood. The div16 bench now runs S1 and S2 at every corner; the parts that S3 to S5 need are not built yet.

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
     - div16 bench at tt (cleared from an illegal state), a row of the project's configuration. The controller's part is not built.
   * - S3
     - The smallest ALIGN pump step (3.75 µA for one 125 ps window into 4 pF) moves the drift by only 0.18 ps a cycle, against up to 4 ps a cycle of TRACK residual, so early may never change sign.
     - high
     - The ALIGN frequency step must exceed the TRACK residual (about 0.15%, at a higher icp). Both residual signs are to be tested over all restart phases.
     - Not built (controller and block models).
   * - S4
     - Nothing sets icp for the corner and reference, so K_i leaves its factor of 1.5 and the trim's votes can come before the loop has settled.
     - medium
     - The controller measures the frequency change of a pump step in TRACK and sets icp and the vote wait from it, with redundancy in the trim search.
     - Not built (controller). Checked later at 200 and 300 MHz.
   * - S5
     - No ngspice run shows the transistor detector and pump settling the loop at ss or ff. In a ten-cycle run injection makes nearly all the correction, so a weak pump passes.
     - medium
     - The loop bench runs the settling deck at every corner with transistor pfd, cp, bias and mux and a fitted oscillator and divider, and loop.locked depends on it.
     - Not built (loop bench). The behavioural deck of the first loop is the start of that settling run.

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
     - Model TRIM at ss with 300 MHz in. Not built (controller).
   * - T4
     - With ring-shaped reference edges S_c follows the fin share. At 7 of 15 p-fins it could pass 0.44 at ff, and the exact 3 dB point reaches 0.1 of the reference at S_c = 0.456.
     - low
     - Measured 0.39 to 0.43 at tt over steps of −17 to +24 ps. If the inject bench finds more than 0.44 at ff, the legs go to 6 p-fins.
     - inject bench at every corner. Not built.
   * - T5
     - The spe bench seeds mismatch only on pfd, cp, sign_det and inj_mux. 10 mV on a shaper's starving device moves its edge by about 4% of T/8, so the two shapers differ by about 2.6 ps σ, which the trim must absorb and which is never tested.
     - low
     - The spe bench seeds both shapers and both trims too.
     - spe bench. Not built.

Checked in that reading and found consistent: the shaper's delay cancels between the PFD's balance and the mux's, supply jitter (9.3 ps at 4 GHz, 11.6 ps at 3.2 GHz), the shaper's share of random jitter, the spur with T1's error (−40.6 dBc), power (8 µW more), the start-up modes, and the window at 4.8 GHz.
