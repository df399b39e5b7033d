# Gibrax

Gibrax is a multiplying DLL that makes a data converter's sampling clock. It multiplies a 200 to 300 MHz reference by 16 to give 3.2 to 4.8 GHz, and is signed off at 250 MHz in and 4.0 GHz out. It is built on ASAP7 FinFETs at 0.7 V ± 5%, from −40 to 125 °C, as hand-written SPICE for ngspice 45.

We treat edge replacement as injection locking. A four-stage pseudo-differential ring runs at sixteen times the reference, and once every reference cycle the reference edge is blended into the ring's first stage, the injection mux, with coupling strength S_c. Between injections the ring keeps its own phase, so injection filters the ring's phase by S_c/(z − (1 − S_c)) per reference cycle (Chan, Shepard and Restle, "Distributed Differential Oscillators for Global Clock Networks", section II-B). A charge pump into one integrating capacitor trims the ring's free-running frequency, so that in lock the injected edge needs almost no correction.

```
 ref_in ─► ref_buf ─┬─ ref_pfd ─► trim (code 64) ─► ref_shaper ─ ref_pfd_s ─► pfd ◄── fb ───┐
                    ├─ ref_trim ─► trim ─► ref_shaper ─ ref_inj, ref_injb ─┬─► inj_mux        │
                    │               ▲ t[6:0]                               └─► sign_det       │
                    └─ ref_clk ─► controller (static codes for now)                           │
                                                                                               │
   pfd ─ up, dn ─► cp ─ vctrl ─► bias ─ vbn, vbp ─► ring: inj_mux + 3 ring_stage              │
                                                    band_bank on every node                   │
                                                    │ p3, n3, p1, n1        │ p2, n2          │
                                                    ▼                       ▼                 │
                                div16 ─ sel, selb ─► inj_mux          outbuf ─► clk_out       │
                                  ├─ win, winb ─► sign_det, pfd                               │
                                  ├─ fb (p3 in the window) ───────────────────────────────────┘
                                  └─ div, q[7:0] ─► controller
```

Both reference paths pass through a ref_shaper, a copy of a ring stage with the ring's bias and band, so the mux, the sign detector and the PFD compare ring-shaped edges with ring-shaped edges. The shaper's delay is in both paths and cancels between the PFD's balance and the mux's. The mux carries a dummy leg that takes the injection leg's gate load on the ring input while sel is high, so p3's load is the same in every cycle.

## Results

Every figure in the table is a schematic figure (transistors, ideal R and C, estimated wire loads, no layout), from the run named beside it. Nothing here is extracted. Rows that are not met, or not built, are listed in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Loop locked from a 20 ps phase error (lock_typical) | 1 | 1 | | | lock bench |
| Settling time into ±2 ps, from the first injected edge | | 44 ns | | | lock bench |
| Phase error at the mux, last cycle (worst of the last 8) | ±2 ps | +1.58 ps (1.81 ps) | | | lock bench |
| Supply power at 4.0 GHz, in lock | 6.5 mW | 0.31 mW | | | lock bench (the power row judges the loop bench, not built) |
| Lowest output frequency | ≤ 3.2 GHz | 2.02 GHz | 1.54 GHz | 2.80 GHz | ring bench |
| Highest output frequency | ≥ 4.8 GHz | 6.75 GHz | 5.47 GHz | 8.18 GHz | ring bench |
| Least overlap of adjacent bands | ≥ 5% | 19.0% | 9.0% | 26.5% | ring bench |
| Ring gain K_v near 4 GHz | | 2.8 GHz/V | 1.1 GHz/V | 2.4 GHz/V | ring bench |
| Largest trim step | ≤ 1.5 ps | 0.60 ps | 0.50 ps | 0.51 ps | trim bench |
| Trim range | ≥ 40 ps | 61.9 ps | 63.3 ps | 64.1 ps | trim bench |
| vctrl moved by 10 cycles without reference | ≤ 14 mV (own row) | 5.4 mV | 4.2 mV | 6.9 mV | pfd_cp bench |
| Window margin, opening and closing, at 4.8 GHz | | 14.3, 11.3 ps | 10.1, 6.2 ps | 17.1, 14.5 ps | div16 bench |

The lock figures are from `signoff sim signoff/gibrax.toml lock --corner tt` on 2026-12-20, the run that `make lock` makes. In that run the bench took the pairs' crossings with two lines of its own; it now calls `differential_crossings` of the measurement package, the same computation. The ring bench sweeps 14 of the 32 band codes (0 to 8, 15, 16, 23, 24 and 31) at both ends of vctrl. The block figures are from `signoff sim signoff/gibrax.toml BENCH --corner C` runs of 2026-12-20 on the committed circuits; `signoff run` remakes all of them in CI.

The behavioural loop (`make behavioural`, model, tt, run of 2026-12-20) has the transistor top's structure with behavioural blocks fitted to short transistor runs. It picks band 11, trim 64 and icp 1 (K_i 0.0127 a cycle, about 1.1 MHz of tracking bandwidth at S_c 0.46). From a 20 ps phase error it locks in 24 ns with a final error of −0.05 ps, and from a 0.1% frequency error in 160 ns with 0.1 ps.

## Sign-off

The project needs `signoff`, the sign-off command installed on every machine of ours (`signoff help`). It runs the benches declared in `signoff/gibrax.toml` at the typical, slow and fast corners, and judges every figure against the specification's limits, which `signoff/gibrax.limits.toml` holds unchanged. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the last line reads SIGNOFF OPEN.

## Commands

From a fresh clone:

- `make lock` runs the typical lock on transistors and draws `plots/lock_transient.png`.
- `make test` is what CI runs (`.ci/run`): the Python tests, then `signoff run` on every configuration in `signoff/`, then the pending list.

Other targets:

- `make behavioural` runs the loop on behavioural blocks and writes the static codes (`behavioural/codes_tt.txt`) that the lock run holds.
- `make cost` measures what one BSIM-CMG device-step costs in ngspice.

`make` installs pytest, NumPy and Matplotlib into `build/venv`. Besides that it needs ngspice 45, the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG compiled for OSDI), Python 3.11 and `signoff`.

## Simulation cost

The lock run was sized from a measured device-step cost. `make cost` runs a 25-stage inverter ring (50 kit devices) for 4 ns at a 1 ps maximum step. On this machine it took 25.5 µs of CPU per device-step (7.4 µs per device per Newton iteration, 3.5 iterations a step).

The whole deck has 726 devices (725 in the top and the converter's sampling switch), which predicts 18.5 s of CPU per simulated nanosecond at a 1 ps maximum step. The typical lock run took 52.7 CPU minutes for about 120 ns simulated in nine runs, about 26 s per nanosecond or 1.7 minutes per reference cycle, 1.4 times the prediction (the TSPC flops, trims and pump take more iterations than an inverter). Over the 30-minute default, the lock bench sets its own limit of 90 minutes and runs to its end.

## Lock on transistors

The lock bench (`benches/lock.py`) holds every block as transistors. The controller does not act in this run. Its outputs are held at the codes that the behavioural loop found (band 11, trim 64, icp 1), with enable on and preset off. The bench

1. finds vctrl for 4.000 GHz on the whole deck with injection and pump off, by secant steps on 3 ns runs until the frequency is within 3·10⁻⁵;
2. runs once more with the counter released, to find the first window and the reference's delay to the mux;
3. moves the reference, by short runs cut after the first window, until its first injected edge arrives 20 ps ahead of the ring's (within 0.5 ps), with injection and the pump switched on one output period before that window;
4. runs 20 reference cycles from there.

It prints `locked = 1` only when each of the last 8 reference cycles holds exactly 16 output cycles and the phase error at the mux is within 2 ps in each. The error is the ring pair's rising differential crossing (p3 − n3 through zero) minus the reference pair's (ref_inj − ref_injb), positive when the ring is late, since the mux injects ref_inj into its p leg and ref_injb into its n leg. The bench also prints p3's mid-supply crossing against ref_inj's (`final_error_p3_ps`), which differs by about 2.8 ps because the shaper skews the reference pair more than the ring skews its own (see the design failures).

In the run of 2026-12-20 the search found vctrl 0.2439 V for 4.000 GHz in five runs, and the error at the mux fell from 19.7 ps to 2.0 ps in ten reference cycles and then crept to +1.58 ps. vctrl moved 0.1 mV in the whole run. p3's own crossing ended 1.30 ps before ref_inj's.

![Lock transient](plots/lock_transient.png)

## Open design items

- The shaper leaves ref_injb falling 9.2 ps before ref_inj rises, against 4.2 ps between n3 and p3 (schematic, short injection runs of the whole top at band 11 and tt, 2026-12-20), so each mux leg alone sees a 2.5 ps offset of opposite sign. The lock bench therefore measures at the pairs' crossings; the fix belongs in the shaper.
- The sign detector's offset is estimated at 0.59 ps σ from per-device sensitivities (schematic, tt, not yet a seeded mismatch run), over its share of the static phase error budget, and the shaped reference edge is expected to raise it (design review, T1).
- The PFD's reset pulse is 48.9 ps at ss (schematic, pfd_cp bench, 2026-12-20), longer than the 40 ps it was sized for.
- The ring's gain near 4 GHz spreads 2.6 times over the corners (schematic, ring bench, 2026-12-20), so icp must be set per corner by the controller (design review, S4 and T3).

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: leaf blocks, and the parents ring, div16, ref_shaper and gibrax |
| behavioural/ | behavioural blocks with the same ports, their parameters and the static codes |
| benches/ | block benches, the lock bench and the behavioural loop deck |
| gibrax/ | edge, period and lock measurements used by the benches |
| tests/ | tests of the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| plots/ | the lock transient, drawn by `make lock` from its run |
