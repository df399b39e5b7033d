#!/usr/bin/env python3
"""Whole transistor loop: vctrl for 4 GHz with injection off, then lock from a 20 ps phase error."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gibrax import MeasurementError  # noqa: E402
from gibrax.bench import BenchError, corner  # noqa: E402
from gibrax.deck import (ALIGN_FIRST, T_OUT, T_REF, deck, differential_edges, find_vctrl,  # noqa: E402
                         first_window, ngspice, quiet_point, reference_delay)
from gibrax.lock import CYCLES, lock_verdict, phase_errors  # noqa: E402
from gibrax.spur import measure_spur  # noqa: E402
from gibrax.waveform import average_power, crossings, read_wrdata  # noqa: E402

START_ERROR = 20e-12        # ring late at the first injected edge
LOCK_CYCLES = 28            # reference cycles run after injection starts
PLACE_RUNS = 3
PLACE_TOLERANCE = 0.5e-12

# The controller does not act in this run. Its outputs are held at the band, trim and icp
# that the controller's RTL picks on the block models fitted at tt (make codes writes them).
CODES = ROOT / "model" / "codes_tt.txt"


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


# CONTROLLER CODES

def controller_codes():
    if not CODES.is_file():
        raise BenchError(f"{CODES} is missing: run make codes")
    text = CODES.read_text()
    print(f"codes from {CODES.relative_to(ROOT)}: {text.splitlines()[0].lstrip('# ')}")
    return {name: int(printed(text, name)) for name in ("band", "trim", "icp")}


# START OF THE LOCK RUN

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
    vctrl, frequency, edges, points = find_vctrl(env, codes, work / "search")
    align_release = quiet_point(edges, ALIGN_FIRST)
    window_open, selected, latency = first_window(env, codes, vctrl, align_release, work / "window")

    # reference edge START_ERROR ahead of the selected ring edge, injection switched on before the window
    first_reference = selected - START_ERROR
    ref_delay = reference_delay(first_reference, latency)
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
    figures["search_runs"] = len(points)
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
