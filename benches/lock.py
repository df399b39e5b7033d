#!/usr/bin/env python3
"""Whole transistor loop: vctrl for 4 GHz with injection off, then lock from a 20 ps phase error."""

import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gibrax import MeasurementError  # noqa: E402
from gibrax.bench import BenchError, corner, spiceinit  # noqa: E402
from gibrax.lock import CYCLES, lock_verdict, phase_errors  # noqa: E402
from gibrax.spur import measure_spur  # noqa: E402
from gibrax.waveform import (average_power, crossings, differential_crossings, mean_period,  # noqa: E402
                             read_wrdata)

F_OUT = 4.0e9
RATIO = 16
T_OUT = 1 / F_OUT
T_REF = RATIO * T_OUT
START_ERROR = 20e-12        # ring late at the first injected edge
LOCK_CYCLES = 28            # reference cycles run after injection starts
# A 2 ps limit moved no cycle's error by more than 0.08 ps against 1 ps over 28 cycles, at 59% of the CPU time.
MAX_STEP = 2e-12
SEARCH_RUNS = 8
SEARCH_TOLERANCE = 3e-5     # relative frequency error that ends the vctrl search
SEARCH_STOP = 3.0e-9
SEARCH_FROM = 1.0e-9
VCTRL_RANGE = (0.15, 0.50)
REF_EDGE = 30e-12
ALIGN_FIRST = 1.0e-9        # earliest release of div16's clear
PLACE_RUNS = 3
PLACE_TOLERANCE = 0.5e-12

# The controller does not act in this run. Its outputs are held at the band, trim and icp
# that the controller's RTL picks on the block models fitted at tt (make codes writes them).
CODES = ROOT / "model" / "codes_tt.txt"


def ngspice(folder, name, text):
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise BenchError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    if not re.search(r"^reached\s*=", log, re.M):
        raise BenchError(f"{name} stopped before its end; see {folder / (name + '.log')}")
    return log


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def differential_edges(wave, plus, minus):
    # The mux injects ref_inj into its p leg and ref_injb into its n leg, so the phase
    # of each pair is the crossing of its difference, not of one rail.
    return differential_crossings(wave.time, wave[plus], wave[minus])


# CONTROLLER CODES

def controller_codes():
    if not CODES.is_file():
        raise BenchError(f"{CODES} is missing: run make codes")
    text = CODES.read_text()
    print(f"codes from {CODES.relative_to(ROOT)}: {text.splitlines()[0].lstrip('# ')}")
    return {name: int(printed(text, name)) for name in ("band", "trim", "icp")}


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# DECK

def deck(env, codes, vctrl, stop, ref_delay, align_release, inject_at, probes):
    vdd = env.vdd
    levels = {**bits("b", codes["band"], 5), **bits("t", codes["trim"], 7), **bits("icp", codes["icp"], 3),
              "en": 1, "preset": 0, "fup": 0, "fdn": 0}
    statics = "\n".join(f"v{name} {name}_src 0 {level * vdd}\nr{name} {name}_src {name} 1k"
                        for name, level in levels.items())

    def step(name, time, rising):
        start, end = (0, vdd) if rising else (vdd, 0)
        if time is None:
            return f"v{name} {name}_src 0 {start}\nr{name} {name}_src {name} 1k"
        return (f"v{name} {name}_src 0 pwl(0 {start} {time:.4e} {start} {time + 20e-12:.4e} {end})\n"
                f"r{name} {name}_src {name} 1k")

    controls = "\n".join([statics,
                          step("align", align_release, rising=False),
                          step("inj_en", inject_at, rising=True),
                          step("pen", inject_at, rising=True)])
    ports = ("ref_in clk_out b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 t5 t6 icp0 icp1 icp2 align inj_en pen fup fdn "
             "preset en early valid div q0 q1 q2 q3 q4 q5 q6 q7 ref_clk vctrl vdd 0")
    return f"""Gibrax whole loop on transistors
.include {env.header}
.include {env.netlist}
.include {ROOT}/circuits/ring.sp
.include {ROOT}/circuits/div16.sp
.include {ROOT}/circuits/ref_shaper.sp
.include {ROOT}/circuits/gibrax.sp

vdd vdd 0 {vdd}

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {ref_delay:.5e} {REF_EDGE} {REF_EDGE} {T_REF / 2 - REF_EDGE:.5e} {T_REF:.5e})
rref ref_src ref_in 50

* CONTROLLER OUTPUTS, HELD
{controls}

xg {ports} gibrax

* CONVERTER SAMPLING SWITCH
Nsample sample clk_out sample 0 nmos_lvt l=20n nfin=64 asej={{64*0.9e-15}} adej={{64*0.9e-15}} psej={{64*66n}} pdej={{64*66n}}
rsample sample sample_bias 50
vsample sample_bias 0 0.35

* Every ring node starts at a rail, with the edge in stage 1 and p3 high so that
* the counter's clock is low. With only p1 and n1 set, the operating point failed
* at some vctrl.
.ic v(vctrl)={vctrl:.6f} v(xg.xring.p0)=0 v(xg.xring.n0)={vdd} v(xg.p1)={vdd} v(xg.n1)=0
+ v(xg.p2)=0 v(xg.n2)={vdd} v(xg.p3)={vdd} v(xg.n3)=0

.control
set wr_singlescale
set wr_vecnames
tran {MAX_STEP:.3g} {stop:.5e} 0 {MAX_STEP:.3g}
wrdata waves.txt {' '.join(probes)}
meas tran reached find v(vctrl) at={stop - 2e-12:.5e}
.endc
.end
"""


# VCTRL SEARCH

def free_frequency(env, codes, vctrl, folder, index):
    text = deck(env, codes, vctrl, SEARCH_STOP, 2e-9, None, None, ["v(xg.p3)"])
    ngspice(folder, f"search{index}", text)
    wave = read_wrdata(folder / "waves.txt", ["v(xg.p3)"])
    edges = crossings(wave.time, wave["v(xg.p3)"], "rise", env.vdd / 2)
    return 1 / mean_period(edges, SEARCH_FROM, SEARCH_STOP), edges


def find_vctrl(env, codes, folder):
    low, high = VCTRL_RANGE
    guesses = [0.20, 0.25]
    points = []
    for index in range(SEARCH_RUNS):
        vctrl = guesses[index] if index < 2 else None
        if vctrl is None:
            (v1, f1), (v2, f2) = points[-2], points[-1]
            if f1 == f2:
                raise BenchError("the ring frequency does not move with vctrl")
            vctrl = min(max(v2 + (F_OUT - f2) * (v2 - v1) / (f2 - f1), low), high)
        frequency, edges = free_frequency(env, codes, vctrl, folder, index)
        points.append((vctrl, frequency))
        if abs(frequency / F_OUT - 1) < SEARCH_TOLERANCE:
            return vctrl, frequency, edges, index + 1
    raise BenchError(f"no vctrl in {VCTRL_RANGE} V gives 4 GHz within {SEARCH_TOLERANCE:.0e} "
                     f"after {SEARCH_RUNS} runs: {points}")


# START OF THE LOCK RUN

def quiet_point(edges, after):
    """A quarter period after a p3 rising edge, away from the counter's clock on p3's falling edge."""
    later = edges[edges > after]
    if later.size == 0:
        raise BenchError("no ring edge to place the clear's release after")
    return later[0] + T_OUT / 4


def first_window(env, codes, vctrl, align_release, folder):
    """Injection off: the first selected ring edge after the clear, and the reference's latency to the mux."""
    stop = align_release + 24 * T_OUT
    ref_delay = 0.5e-9
    probes = ["v(xg.p3)", "v(xg.n3)", "v(xg.win)", "v(xg.ref_inj)", "v(xg.ref_injb)"]
    ngspice(folder, "window", deck(env, codes, vctrl, stop, ref_delay, align_release, None, probes))
    wave = read_wrdata(folder / "waves.txt", probes)
    level = env.vdd / 2
    opens = crossings(wave.time, wave["v(xg.win)"], "rise", level)
    closes = crossings(wave.time, wave["v(xg.win)"], "fall", level)
    ring = differential_edges(wave, "v(xg.p3)", "v(xg.n3)")
    reference = differential_edges(wave, "v(xg.ref_inj)", "v(xg.ref_injb)")
    opens = opens[opens > align_release]
    if opens.size == 0 or reference.size < 2:
        raise BenchError("no window, or fewer than two reference edges at the mux, in the window run")
    closes = closes[closes > opens[0]]
    selected = ring[(ring > opens[0]) & (ring < (closes[0] if closes.size else stop))]
    if selected.size != 1:
        raise BenchError(f"{selected.size} rising ring crossings inside the first window")
    latency = reference[1] - (ref_delay + T_REF + REF_EDGE / 2)
    return opens[0], selected[0], latency


def place_reference(env, codes, vctrl, ref_delay, align_release, inject_at, selected, folder):
    """Moves the reference until the first injected window starts START_ERROR from lock.

    With sel high the injection leg loads ref_inj, so the latency read with injection off
    is a few ps short. These runs stop just after the first window, and up to there they
    are the lock run itself, so the error they read is the lock run's start error.
    """
    probes = ["v(xg.p3)", "v(xg.n3)", "v(xg.ref_inj)", "v(xg.ref_injb)"]
    for run in range(1, PLACE_RUNS + 1):
        text = deck(env, codes, vctrl, selected + T_OUT / 2, ref_delay, align_release, inject_at, probes)
        ngspice(folder, f"place{run}", text)
        wave = read_wrdata(folder / "waves.txt", probes)
        ring = differential_edges(wave, "v(xg.p3)", "v(xg.n3)")
        reference = differential_edges(wave, "v(xg.ref_inj)", "v(xg.ref_injb)")
        if ring.size == 0 or reference.size == 0:
            raise BenchError(f"no ring or reference edge in placement run {run}")
        error = ring[np.argmin(abs(ring - selected))] - reference[np.argmin(abs(reference - selected))]
        if abs(error - START_ERROR) < PLACE_TOLERANCE:
            return ref_delay, run
        ref_delay += error - START_ERROR
    raise BenchError(f"the start error is still {error * 1e12:.2f} ps after {PLACE_RUNS} placement runs")


# MAIN

def main():
    env = corner()
    work = env.folder
    codes = controller_codes()
    vctrl, frequency, edges, runs = find_vctrl(env, codes, work / "search")
    align_release = quiet_point(edges, ALIGN_FIRST)
    window_open, selected, latency = first_window(env, codes, vctrl, align_release, work / "window")

    # reference edge START_ERROR ahead of the selected ring edge, injection switched on before the window
    first_reference = selected - START_ERROR
    ref_delay = first_reference - latency - REF_EDGE / 2
    while ref_delay > T_REF:
        ref_delay -= T_REF
    if ref_delay < 0 or first_reference - latency - ref_delay < T_REF / 2:
        raise BenchError("the first injected reference edge would be the run's first edge")
    inject_at = window_open - T_OUT
    ref_delay, placements = place_reference(env, codes, vctrl, ref_delay, align_release, inject_at, selected,
                                            work / "place")
    stop = first_reference + (LOCK_CYCLES + 1) * T_REF + T_OUT
    probes = ["v(xg.ref_inj)", "v(xg.ref_injb)", "v(xg.p3)", "v(xg.n3)", "v(clk_out)", "v(vctrl)", "v(vdd)",
              "i(vdd)"]
    text = deck(env, codes, vctrl, stop, ref_delay, align_release, inject_at, probes)
    ngspice(work / "lock", "lock", text)

    wave = read_wrdata(work / "lock" / "waves.txt", probes)
    level = env.vdd / 2
    reference = differential_edges(wave, "v(xg.ref_inj)", "v(xg.ref_injb)")
    reference = reference[reference > first_reference - T_OUT / 2]
    ring = differential_edges(wave, "v(xg.p3)", "v(xg.n3)")
    output = crossings(wave.time, wave["v(clk_out)"], "rise", level)
    result = lock_verdict(reference, output, ring)

    # p3 against ref_inj alone: with both pairs skewed alike it reads what the crossings read
    rail_ring = crossings(wave.time, wave["v(xg.p3)"], "rise", level)
    rail_reference = crossings(wave.time, wave["v(xg.ref_inj)"], "rise", level)
    rail_reference = rail_reference[rail_reference > first_reference - T_OUT / 2]
    rail_errors = phase_errors(rail_reference, rail_ring)
    if rail_errors.size != reference.size:
        raise BenchError(f"{rail_errors.size} rising edges of ref_inj against {reference.size} crossings of its pair")
    gap = (result.errors - rail_errors[:-1])[-CYCLES:]
    if not np.all(np.isfinite(gap)):
        raise BenchError("a judged cycle has no ring edge on one of the two readings")

    # output spurs over the judged cycles
    spur = measure_spur(reference[-CYCLES - 1:], output,
                        crossings(wave.time, wave["v(clk_out)"], "fall", level))
    figures = result.figures()
    if "settle_ns" in figures:
        figures["settle_ns"] = (result.settle_time - reference[0]) * 1e9
    span = (reference[-1 - 8], reference[-1])
    figures["power_mw"] = average_power(wave.time, wave["v(vdd)"], wave["i(vdd)"], *span) * 1e3
    figures["start_error_ps"] = result.errors[0] * 1e12
    figures["final_error_p3_ps"] = rail_errors[-2] * 1e12
    figures["reading_gap_ps"] = float(np.max(np.abs(gap))) * 1e12
    figures["spur_lock_dbc"], figures["spur_lock_multiple"], _ = spur.largest
    figures["vctrl_start_v"] = vctrl
    figures["vctrl_end_v"] = float(wave["v(vctrl)"][-1])
    figures["free_ghz"] = frequency / 1e9
    figures["search_runs"] = runs
    figures["placement_runs"] = placements
    figures.update(codes)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("error_by_cycle_ps: " + " ".join(f"{error * 1e12:.2f}" for error in result.errors))
    print("outputs_by_cycle: " + " ".join(str(count) for count in result.counts))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"lock: {failure}", file=sys.stderr)
        sys.exit(1)
