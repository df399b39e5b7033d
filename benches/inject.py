#!/usr/bin/env python3
"""Phase steps through the injection mux on the open-loop ring: S_c, neutral point, select margins and runts."""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gibrax import MeasurementError  # noqa: E402
from gibrax.bench import BenchError, corner, run_decks  # noqa: E402
from gibrax.inject import (couplings, fit_at, matched_shifts, neutral_point, phase_shift, quiet_margin,  # noqa: E402
                           runt)
from gibrax.waveform import crossings, differential_crossings, mean_period, read_wrdata  # noqa: E402
from model.loop import ModelError, bandwidth_ratio  # noqa: E402

F_OUT = 4.0e9
T_OUT = 1 / F_OUT
F_FAST = 4.8e9             # 300 MHz in, where the select window is narrowest
STEPS = (2e-12, -2e-12, 5e-12, -5e-12, 20e-12, -20e-12)  # ring minus reference, from the neutral point
ORDER = (2e-12, -2e-12, 5e-12, -5e-12, 20e-12, -20e-12)  # the smallest first, which fix the neutral point best
SMALL = 5e-12               # steps up to this size set the neutral point
MAX_STEP = 2e-12            # transient step: S_c agreed within 0.001 with a 1 ps run at tt
REF_EDGE = 30e-12
LATENCY = 125e-12           # first guess of ref_in to the mux's reference crossing
START_STATE = 11            # Johnson state at time zero, so the first window is around the fifth ring edge
WINDOW_EDGE = 4             # index of that ring edge
SETTLE_FROM = 0.4e-9        # ring edges before this still carry the start from the rails
BAND_CODES = (0, 24)
BAND_VCTRL = 0.325          # centre of the 0.15 to 0.50 V fine range
BAND_STOPS = (1.2e-9, 1.6e-9)  # band 24 is slow at ss
VCTRL_RANGE = (0.10, 0.55)
KV_GUESS = 1.5e9            # Hz/V, for the first steps of the vctrl search (1.3 to 2.4 seen)
EARLY_FAST = 3.5e-3         # ring edges before the window against the settled ring, 0.31 to 0.37% at tt, ss, ff
SEARCH_RUNS = 5
SEARCH_TOLERANCE = 5e-3     # relative frequency error that ends the vctrl search
FAST_TOLERANCE = 1e-2       # the same for the 4.8 GHz window, whose margins move 0.5 ps with 1%
FAST_GAIN = 2.0             # gain of the 4.8 GHz band against the 4 GHz band's (2.5 at ss)
AFTER_WINDOW = 4.2          # ring periods run after the window's edge
ROUNDS = 5                  # rounds of case runs, two cases a round
COUPLING_GUESS = 0.4        # for the first guess of the neutral point
SLOPE_GUESS = -0.96         # error against reference time: the window edge moves 0.04 ps a ps (ff)
RUNT_SPAN = 15e-12          # either side of each select crossing


# NGSPICE

def simulate(jobs):
    """Runs the decks two at a time, one folder each, and reads back their waveforms."""
    run_decks(jobs)
    return [read_wrdata(folder / "waves.txt", PROBES) for folder, _ in jobs]


# DECK

PROBES = ["v(p3)", "v(n3)", "v(ref_inj)", "v(ref_injb)", "v(sel)", "v(selb)", "v(xring.p0)", "v(xring.n0)",
          "v(xring.xmux.gp)", "v(xring.xmux.gn)"]


def johnson_bits(state):
    """Counter bits of a Johnson state, bit 0 first: ones fill in from bit 0, then zeros."""
    if not 0 <= state < 16:
        raise ValueError(f"no Johnson state {state}")
    if state <= 8:
        return [int(bit < state) for bit in range(8)]
    return [int(bit >= state - 8) for bit in range(8)]


def deck(env, band, vctrl, inject, ref_time, stop):
    vdd = env.vdd
    levels = {**{f"b{bit}": (band >> bit) & 1 for bit in range(5)},
              **{f"t{bit}": (64 >> bit) & 1 for bit in range(7)},
              "icp0": 1, "icp1": 0, "icp2": 0, "en": 1, "preset": 0, "align": 0, "inj_en": int(inject)}
    controls = "\n".join(f"v{name} {name}_src 0 {level * vdd}\nr{name} {name}_src {name} 1k"
                         for name, level in levels.items())
    if ref_time is None:
        reference = "vref ref_src 0 0"
    else:
        reference = (f"vref ref_src 0 pwl(0 0 {ref_time - REF_EDGE / 2:.5e} 0 "
                     f"{ref_time + REF_EDGE / 2:.5e} {vdd})")
    counter = " ".join(f"v(xdiv.x{bit}.z)={vdd * (1 - level)}"
                       for bit, level in enumerate(johnson_bits(START_STATE)))
    return f"""Gibrax injection mux phase step
.include {env.header}
.include {env.netlist}
.include {ROOT}/circuits/ring.sp
.include {ROOT}/circuits/div16.sp
.include {ROOT}/circuits/ref_shaper.sp
.option klu

.subckt gate_load in vdd vss n=2 p=2
Nn out in vss vss nmos_lvt l=20n nfin=n asej={{n*0.9e-15}} adej={{n*0.9e-15}} psej={{n*66n}} pdej={{n*66n}}
Np out in vdd vdd pmos_lvt l=20n nfin=p asej={{p*0.9e-15}} adej={{p*0.9e-15}} psej={{p*66n}} pdej={{p*66n}}
Cw_out out vss {{0.15f*wire_scale}}
.ends gate_load

vdd vdd 0 {vdd}

* REFERENCE
{reference}
rref ref_src ref_in 50

* CONTROLLER OUTPUTS, HELD
{controls}
vvctrl vctrl_src 0 {vctrl:.6f}
rvctrl vctrl_src vctrl 1k

* REFERENCE PATH
xref_buf ref_in ref_pfd ref_trim ref_clk vdd 0 ref_buf
xtrim ref_trim t0 t1 t2 t3 t4 t5 t6 ref_t ref_tb vdd 0 trim
xshape ref_t ref_tb ref_inj ref_injb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper

* OSCILLATOR AND SELECT
xbias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd 0 bias
xring ref_inj ref_injb sel selb vbn vbp b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vdd 0 ring
xdiv p3 n3 p1 n1 align inj_en sel selb win winb fb div q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 div16

* LOADS OF THE LOOP
* The sign detector, the PFD, the pump and the PFD's replica trim are replaced by the
* gates they hang on these nets, to keep the runs short. The PFD's shaper is held still,
* so it loads vbn and vbp but does not kick them on the reference edge.
xdet_p p3 vdd 0 gate_load
xdet_n n3 vdd 0 gate_load
xdet_ref ref_inj vdd 0 gate_load
xdet_refb ref_injb vdd 0 gate_load
xdet_win win vdd 0 gate_load
Cw_det_p p3 0 {{0.15f*wire_scale*inject_wire_scale}}
Cw_det_n n3 0 {{0.15f*wire_scale*inject_wire_scale}}
Cw_det_ref ref_inj 0 {{0.15f*wire_scale*inject_wire_scale}}
Cw_det_refb ref_injb 0 {{0.15f*wire_scale*inject_wire_scale}}
xpfd_fb fb vdd 0 gate_load n=6 p=5
xpfd_winb winb vdd 0 gate_load n=3 p=3
xreplica_trim ref_pfd vdd 0 gate_load n=3 p=3
xshape_pfd vss vdd shape_pfd shape_pfdb vbn vbp vdd 0 ring_stage
Ncp_vbn cp_n vbn_cp 0 0 nmos_lvt l=40n nfin=8 asej={{8*0.9e-15}} adej={{8*0.9e-15}} psej={{8*66n}} pdej={{8*66n}}
Ncp_vbp cp_p vbp_cp vdd vdd pmos_lvt l=40n nfin=1 asej={{1*0.9e-15}} adej={{1*0.9e-15}} psej={{1*66n}} pdej={{1*66n}}
xoutbuf p2 n2 clk_out vdd 0 outbuf
Nsample sample clk_out sample 0 nmos_lvt l=20n nfin=64 asej={{64*0.9e-15}} adej={{64*0.9e-15}} psej={{64*66n}} pdej={{64*66n}}
rsample sample sample_bias 50
vsample sample_bias 0 0.35

* START
* Ring nodes at the rails with p3 high, so the counter's clock is low, and the counter
* a few states short of its window.
.ic v(vctrl)={vctrl:.6f} v(xring.p0)=0 v(xring.n0)={vdd} v(p1)={vdd} v(n1)=0 v(p2)=0 v(n2)={vdd}
+ v(p3)={vdd} v(n3)=0
.ic {counter}

.control
set wr_singlescale
set wr_vecnames
tran {MAX_STEP:.3e} {stop:.5e} 0 {MAX_STEP:.3e}
wrdata waves.txt {' '.join(PROBES)}
meas tran reached find v(p3) at={stop - 2 * MAX_STEP:.5e}
.endc
.end
"""


# ONE RUN

class Run:
    """Edges of one run, with the window's ring edge and the reference edge injected into it."""

    def __init__(self, wave, vdd, ref_time=None):
        self.wave = wave
        self.vdd = vdd
        self.ref_time = ref_time
        time = wave.time
        half = vdd / 2
        self.ring = differential_crossings(time, wave["v(p3)"], wave["v(n3)"])
        self.reference = differential_crossings(time, wave["v(ref_inj)"], wave["v(ref_injb)"])
        self.out_p = crossings(time, wave["v(xring.p0)"], "fall", half)
        self.out_n = crossings(time, wave["v(xring.n0)"], "rise", half)
        self.opens = crossings(time, wave["v(sel)"], "rise", half)
        self.closes = crossings(time, wave["v(sel)"], "fall", half)
        self.opens_b = crossings(time, wave["v(selb)"], "fall", half)
        self.closes_b = crossings(time, wave["v(selb)"], "rise", half)

    def frequency(self, before):
        return 1 / mean_period(self.ring, SETTLE_FROM, before)

    def window(self):
        if not (self.opens.size == self.closes.size == self.opens_b.size == self.closes_b.size == 1):
            raise BenchError(f"{self.opens.size} select windows in a run made for one")
        inside = self.ring[(self.ring > self.opens[0]) & (self.ring < self.closes[0])]
        if inside.size != 1:
            raise BenchError(f"{inside.size} rising ring crossings inside the window")
        return inside[0]

    def error(self):
        """Ring minus reference at the pairs' differential crossings, in the window."""
        edge = self.window()
        if self.reference.size != 1:
            raise BenchError(f"{self.reference.size} reference edges at the mux in a run made for one")
        return edge - self.reference[0]

    def injected(self, edges):
        """First edge of a mux output after the window opens."""
        later = edges[edges > self.opens[0]]
        if later.size == 0:
            raise BenchError("no mux output edge after the window opened")
        return later[:1]

    def margins(self):
        """Margins of the opening and closing select edges to the ring pair's transitions."""
        time, vdd = self.wave.time, self.vdd
        p3, n3 = self.wave["v(p3)"], self.wave["v(n3)"]
        low, high = 0.1 * vdd, 0.9 * vdd
        opening = [quiet_margin(time, p3, moment, low, "below") for moment in (self.opens[0], self.opens_b[0])]
        opening += [quiet_margin(time, n3, moment, high, "above") for moment in (self.opens[0], self.opens_b[0])]
        closing = [quiet_margin(time, p3, moment, high, "above") for moment in (self.closes[0], self.closes_b[0])]
        closing += [quiet_margin(time, n3, moment, low, "below") for moment in (self.closes[0], self.closes_b[0])]
        return min(opening), min(closing)

    def runt(self):
        time = self.wave.time
        nodes = ["v(xring.xmux.gp)", "v(xring.xmux.gn)", "v(xring.p0)", "v(xring.n0)"]
        moments = [self.opens[0], self.opens_b[0], self.closes[0], self.closes_b[0]]
        return max(runt(time, self.wave[node], moment - RUNT_SPAN, moment + RUNT_SPAN)
                   for node in nodes for moment in moments)


# BAND AND VCTRL

def band_periods(env, folder):
    """Ring periods at two band codes, mid fine range, for a period taken as linear in the code."""
    jobs = [(folder / f"code{code}", deck(env, code, BAND_VCTRL, False, None, stop))
            for code, stop in zip(BAND_CODES, BAND_STOPS)]
    periods = [mean_period(Run(wave, env.vdd).ring, SETTLE_FROM) for wave in simulate(jobs)]
    if not periods[1] > periods[0]:
        raise BenchError(f"the ring is no slower at band {BAND_CODES[1]} than at band {BAND_CODES[0]}")
    return periods


def band_for(periods, frequency):
    """Nearest band for the frequency at mid fine range, and the frequency that band is expected to give."""
    (low, high), (first, last) = BAND_CODES, periods
    code = int(min(max(round(low + (high - low) * (1 / frequency - first) / (last - first)), 0), 31))
    return code, 1 / (first + (last - first) * (code - low) / (high - low))


def find_vctrl(env, band, target, predicted, latency, folder, gain=KV_GUESS, tolerance=SEARCH_TOLERANCE,
               refine=True):
    """Secant search for the target frequency with injection on, each run cut just after its window.

    The frequency is read before the window, from ring edges that still run fast after the
    start, so the search aims EARLY_FAST above the target. It ends with one more secant step
    that is not run. The last run also gives one reference placement and the error it made,
    which is the first point for placing the phase steps.
    """
    low, high = VCTRL_RANGE
    points = []
    vctrl = BAND_VCTRL + (target - predicted) / gain
    period = 1 / target
    target *= 1 + EARLY_FAST
    edge_guess = 0.2e-9 + WINDOW_EDGE * period
    for index in range(SEARCH_RUNS):
        if index == 1:
            vctrl = points[0][0] + (target - points[0][1]) / gain
        elif index > 1:
            (v1, f1), (v2, f2) = points[-2], points[-1]
            if f1 == f2:
                raise BenchError("the ring frequency does not move with vctrl")
            vctrl = v2 + (target - f2) * (v2 - v1) / (f2 - f1)
        vctrl = min(max(vctrl, low), high)
        ref_time = edge_guess - latency
        stop = edge_guess + (1.0 if index == 0 else 0.8) * period
        (wave,) = simulate([(folder / f"run{index}", deck(env, band, vctrl, True, ref_time, stop))])
        run = Run(wave, env.vdd, ref_time)
        if run.opens.size != 1:
            raise BenchError(f"search run {index} has {run.opens.size} windows before its stop")
        frequency = run.frequency(run.opens[0])
        points.append((vctrl, frequency))
        edge_guess = run.window()
        latency = run.reference[0] - ref_time
        if abs(frequency / target - 1) < tolerance:
            if len(points) > 1 and points[-1][0] != points[-2][0]:
                gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            speedup = 0.0
            if refine:
                final = min(max(vctrl + (target - frequency) / gain, low), high)
                speedup = (final - vctrl) * gain / frequency
                vctrl = final
            return vctrl, run, latency, index + 1, gain, speedup
    raise BenchError(f"no vctrl in {VCTRL_RANGE} V gives {target / 1e9:g} GHz within {tolerance:.0e} after "
                     f"{SEARCH_RUNS} runs: " + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in points))


# PLACEMENT

def place(points, target):
    """Reference time for a target error, by a secant through the two runs whose errors lie nearest it."""
    ordered = sorted(points, key=lambda point: abs(point[1] - target))
    time, error = ordered[0]
    slope = SLOPE_GUESS
    for other_time, other_error in ordered[1:]:
        if abs(other_time - time) > 0.5e-12:
            secant = (other_error - error) / (other_time - time)
            if -2 < secant < -0.5:
                slope = secant
            break
    return time + (target - error) / slope


def tolerance(step):
    return max(0.4e-12, 0.05 * abs(step))


# MAIN

def main():
    env = corner()
    work = env.folder
    vdd = env.vdd

    periods = band_periods(env, work / "band")
    band, predicted = band_for(periods, F_OUT)
    vctrl, search, latency, search_runs, gain, speedup = find_vctrl(env, band, F_OUT, predicted, LATENCY,
                                                                    work / "search")

    # The last secant step moves the ring edges from time zero on, by about 5 ps at the window.
    window_edge = search.window() * (1 - speedup)
    window_point = (search.ref_time, search.error() - search.window() * speedup)
    stop = window_edge + AFTER_WINDOW * T_OUT

    # Unperturbed run, and beside it one injected run placed from the search, whose shift
    # gives the first guess of the neutral point. The search ran at a slightly different
    # vctrl, so the steps are placed from this run on.
    base_time = window_edge - latency
    first_time = place([window_point], 0.0)
    base_wave, first_wave = simulate([(work / "base", deck(env, band, vctrl, False, base_time, stop)),
                                      (work / "first", deck(env, band, vctrl, True, first_time, stop))])
    base = Run(base_wave, vdd, base_time)
    base_edge = base.ring[np.argmin(abs(base.ring - window_edge))]
    first = Run(first_wave, vdd, first_time)
    first_error = first.error()
    neutral = first_error + phase_shift(first.ring, base.ring, first.window()) / COUPLING_GUESS

    # phase steps, two at a time, each placed from the runs before it
    points = [(first_time, first_error)]
    results = {}
    case_runs = 1
    for round_index in range(ROUNDS + 1):
        small = [step for step in STEPS if abs(step) <= SMALL and step in results]
        if len(small) >= 2:
            try:
                neutral = neutral_point([results[step]["error"] for step in small],
                                        [results[step]["shift"] for step in small])
            except MeasurementError:
                pass
        missing = [step for step in ORDER
                   if step not in results or abs(results[step]["error"] - neutral - step) > tolerance(step)]
        if not missing:
            break
        if round_index == ROUNDS:
            raise BenchError(f"the steps were not placed within tolerance of the neutral point in {ROUNDS} rounds")
        batch = sorted(missing, key=lambda step: step in results)[:2]
        jobs = []
        for step in batch:
            ref_time = place(points, neutral + step)
            name = f"case{round_index}_{'p' if step > 0 else 'm'}{abs(step) * 1e12:.0f}"
            jobs.append((work / name, deck(env, band, vctrl, True, ref_time, stop), ref_time))
        waves = simulate([(folder, text) for folder, text, _ in jobs])
        case_runs += len(jobs)
        for step, (_, _, ref_time), wave in zip(batch, jobs, waves):
            run = Run(wave, vdd, ref_time)
            error = run.error()
            points.append((ref_time, error))
            edge = run.window()
            results[step] = {
                "run": run,
                "error": error,
                "shift": phase_shift(run.ring, base.ring, edge),
                "shift_p": float(matched_shifts(run.injected(run.out_p), base.out_p)[0]),
                "shift_n": float(matched_shifts(run.injected(run.out_n), base.out_n)[0]),
                "move": edge - base_edge,
            }

    # COUPLING
    small = [step for step in STEPS if abs(step) <= SMALL]
    errors = np.array([results[step]["error"] for step in STEPS])
    shifts = np.array([results[step]["shift"] for step in STEPS])
    neutral = neutral_point([results[step]["error"] for step in small], [results[step]["shift"] for step in small])
    coupling = couplings(errors, shifts, neutral)
    output = {}
    for side in ("p", "n"):
        side_shifts = np.array([results[step][f"shift_{side}"] for step in STEPS])
        offset = fit_at([results[step]["error"] for step in small], [results[step][f"shift_{side}"] for step in small],
                         neutral)
        output[side] = (couplings(errors, side_shifts, neutral, offset), offset)
    try:
        ratios = [bandwidth_ratio(float(value)) for value in coupling]
    except ModelError as failure:
        raise BenchError(f"no bandwidth from the measured coupling: {failure}")

    # SELECT WINDOW AT 4.8 GHZ
    fast_band, predicted = band_for(periods, F_FAST)
    fast_vctrl, fast, _, fast_runs, _, _ = find_vctrl(env, fast_band, F_FAST, predicted, latency, work / "fast",
                                                      gain * FAST_GAIN, FAST_TOLERANCE, refine=False)
    margins = [results[step]["run"].margins() for step in STEPS]
    runts = [results[step]["run"].runt() for step in STEPS]
    fast_margins = fast.margins()

    # FIGURES
    figures = {}
    for index, step in enumerate(STEPS):
        figures[f"step_ps_{index}"] = (errors[index] - neutral) * 1e12
        figures[f"error_ps_{index}"] = errors[index] * 1e12
        figures[f"shift_ps_{index}"] = shifts[index] * 1e12
        figures[f"sc_{index}"] = coupling[index]
        figures[f"sc_p_{index}"] = output["p"][0][index]
        figures[f"sc_n_{index}"] = output["n"][0][index]
    figures["neutral_ps"] = neutral * 1e12
    figures["sc_min"] = coupling.min()
    figures["sc_max"] = coupling.max()
    figures["sc_pair_diff"] = np.max(np.abs(output["p"][0] - output["n"][0]))
    figures["pair_skew_ps"] = (output["p"][1] - output["n"][1]) * 1e12
    figures["sel_open_margin_ps"] = min(margin[0] for margin in margins) * 1e12
    figures["sel_close_margin_ps"] = min(margin[1] for margin in margins) * 1e12
    figures["sel_open_margin_4g8_ps"] = fast_margins[0] * 1e12
    figures["sel_close_margin_4g8_ps"] = fast_margins[1] * 1e12
    figures["runt_mv"] = max(runts) * 1e3
    figures["runt_4g8_mv"] = fast.runt() * 1e3
    figures["sel_shift_ps"] = np.mean([results[step]["move"] for step in STEPS if abs(step) < 3e-12]) * 1e12
    figures["band"] = band
    figures["vctrl_v"] = vctrl
    figures["free_ghz"] = 1e-9 / mean_period(base.ring, base_edge + 2 * T_OUT)
    figures["band_4g8"] = fast_band
    figures["vctrl_4g8_v"] = fast_vctrl
    figures["search_runs"] = search_runs + fast_runs
    figures["case_runs"] = case_runs
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for ratio in ratios:
        print(f"bandwidth_ratio = {ratio:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"inject: {failure}", file=sys.stderr)
        sys.exit(1)
