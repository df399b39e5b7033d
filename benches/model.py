#!/usr/bin/env python3
"""Model bench: block runs at the corner, the fit, the parameter file, and the model's rows."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gibrax import MeasurementError  # noqa: E402
from gibrax.waveform import read_wrdata  # noqa: E402
from model.controller import icp_rule  # noqa: E402
from model.figures import (SIGN_OFF_REFERENCE, STEP_WINDOW, gain_spread, pump_current, step_ratio,  # noqa: E402
                           supply_jitter, tracking_figures, worst_bandwidth)
from model.figures import coupling as least_coupling  # noqa: E402
from model.fit import Printed, inject_parameters, pump_parameters, ring_basics, ring_tables, trim_parameters  # noqa: E402
from model.loop import RATIO, ModelError  # noqa: E402
from model.offset import loop_offsets, read_window, reference_latencies, ring_pair  # noqa: E402
from model.params import read_parameters, write_parameters  # noqa: E402

DECKS = {
    "ring": ROOT / "benches" / "ring.sp",
    "trim": ROOT / "benches" / "trim.sp",
    "inject": ROOT / "benches" / "inject.sp",
    "pump": ROOT / "benches" / "pump.sp",
    "offset": ROOT / "benches" / "offset.sp",
}
ABORT = re.compile(r"^\s*Error|timestep too small|simulation\(s\) aborted", re.I | re.M)
OUTPUT_PERIOD = 1 / (RATIO * SIGN_OFF_REFERENCE)

# offset runs
PAIR_DELAY = 100e-12
LATENCY_EDGE = 300e-12           # reference edge of the latency run, after a rest from the operating point
LATENCY_WINDOW = (250e-12, 650e-12)
LATENCY_STOP = 700e-12
EARLIEST_EDGE = 200e-12          # earliest reference edge of the offset run
OFFSET_SPREAD = 3e-12            # the two windows sit this far either side of the guessed balance
WINDOW_GAP = 4                   # output periods between the two windows (the reference runs at 1 GHz)
SETTLE = 200e-12                 # after a window closes, before vctrl, early and valid are read
WAVES = ["v(ref_in)", "v(ref_inj)", "v(ref_injb)", "v(ref_pfd_s)", "v(p3)", "v(n3)", "v(vctrl)", "v(upb)", "v(dn)",
         "v(xdet.ring_req)", "v(xdet.ref_req)", "v(early)", "v(valid)"]


CPU_SECONDS = {}                 # child CPU time of each run


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float


def corner():
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                      float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff")


# NGSPICE

def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"no BSIM-CMG model at {osdi}")
    folder.mkdir(parents=True, exist_ok=True)
    # sourcepath lets the decks include parents such as circuits/ring.sp from the project's root
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {osdi}\n"
        f"setcs sourcepath = ( $sourcepath {ROOT} )\n")


def run_deck(place, run, parameters=None, folder=None):
    """Runs a bench deck at the corner and returns its output.

    The deck's own title line stays out of its body, which a wrapper deck includes after the
    corner's header and netlist and any parameters.
    """
    deck = DECKS[run]
    if not deck.is_file():
        shown = deck.relative_to(ROOT) if deck.is_relative_to(ROOT) else deck
        raise BenchError(f"{shown} is missing, so the {run} run was not made")
    folder = folder or place.folder / run
    spiceinit(folder)
    lines = deck.read_text().splitlines()[1:]
    (folder / "body.sp").write_text("\n".join(line for line in lines if line.strip().lower() != ".end") + "\n")
    values = " ".join(f"{name}={value:.9g}" for name, value in (parameters or {}).items())
    (folder / "run.sp").write_text(
        f"Gibrax model bench, {run} run at {place.name}\n"
        f".include {place.header}\n.include {place.netlist}\n"
        + (f".param {values}\n" if values else "")
        + ".include body.sp\n.end\n")
    before = child_cpu()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    CPU_SECONDS[run] = CPU_SECONDS.get(run, 0.0) + child_cpu() - before
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    problem = ABORT.search(log)
    if result.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit code {result.returncode}"
        raise BenchError(f"the {run} run failed ({reason}); see {folder / 'run.log'}")
    return log


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# OFFSET RUNS

def offset_runs(place, basics, icp, capacitance, current):
    """Where the PFD balances and sign_det flips, and the PFD's reset pulse, at the loop's codes."""
    common = {"vctrl_hold": basics["ring_vctrl_4g_v"], **bits("band_bit", basics["ring_band_4g"], 5),
              **bits("icp_bit", icp, 3), "pair_delay": PAIR_DELAY}

    # latency run: one reference edge in a wide window
    folder = place.folder / "offset_latency"
    run_deck(place, "offset", {**common, "ref_rise1": LATENCY_EDGE, "ref_rise2": 10e-9,
                               "open1": LATENCY_WINDOW[0], "close1": LATENCY_WINDOW[1],
                               "open2": 10e-9, "close2": 10.1e-9, "stop": LATENCY_STOP}, folder)
    wave = read_wrdata(folder / "offset.txt", WAVES)
    latencies = reference_latencies(wave, LATENCY_EDGE, place.vdd)

    # two windows either side of the guess, on ring edges a whole number of periods apart
    errors = [latencies.balance_guess - OFFSET_SPREAD, latencies.balance_guess + OFFSET_SPREAD]
    edges = ring_pair(wave)
    first = edges[edges - latencies.injection - errors[0] >= EARLIEST_EDGE]
    if first.size == 0:
        raise BenchError("the latency run has no ring edge late enough for the first window")
    centres = [first[0], first[0] + WINDOW_GAP * OUTPUT_PERIOD]
    rises = [centre - latencies.injection - error for centre, error in zip(centres, errors)]
    windows = [(centre - OUTPUT_PERIOD / 4, centre + OUTPUT_PERIOD / 4) for centre in centres]
    stop = windows[1][1] + SETTLE + 20e-12
    folder = place.folder / "offset"
    run_deck(place, "offset", {**common, "ref_rise1": rises[0], "ref_rise2": rises[1],
                               "open1": windows[0][0], "close1": windows[0][1],
                               "open2": windows[1][0], "close2": windows[1][1], "stop": stop}, folder)
    wave = read_wrdata(folder / "offset.txt", WAVES)
    readings = [read_window(wave, centre, opening, closing, opening - 20e-12, closing + SETTLE, place.vdd)
                for centre, (opening, closing) in zip(centres, windows)]
    figures = loop_offsets(readings, current / capacitance)
    figures["balance_guess_ps"] = latencies.balance_guess * 1e12
    for index, reading in enumerate(readings, start=1):
        figures[f"offset_error_{index}_ps"] = reading.error * 1e12
        figures[f"offset_step_{index}_uv"] = reading.step * 1e6
    return figures


# LOCK TIME

def lock_time(parameters_file, reference):
    """lock_time_us from the controller's RTL closed around the SystemVerilog block models.

    That Verilator run reads the parameter file (+params=FILE) and a reference rate, and prints
    lock_time_us. It is called from here once it is in the project. Until then no lock time is
    printed, so the lock_time row reads nothing and stays open.
    """
    raise BenchError("the controller's lock-time run (its RTL with the block models) is not built")


# MAIN

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for run, seconds in CPU_SECONDS.items():
        print(f"cpu_{run}_s = {seconds:.3g}")
    print(f"cpu_min = {child_cpu() / 60:.3g}")


def main():
    place = corner()
    values = {"vdd_v": place.vdd}
    problems = []
    figures = {}

    def attempt(run, action):
        try:
            return action()
        except (BenchError, ModelError, MeasurementError) as failure:
            print(f"model: {run}: {failure}", file=sys.stderr)
            problems.append(run)
            return None

    # RING
    ring = Printed(run_deck(place, "ring"), "ring")
    basics = ring_basics(ring)
    values.update(basics)
    tables = attempt("ring", lambda: ring_tables(ring, basics))
    values.update(tables or {})

    # TRIM AND INJECTION
    values.update(attempt("trim", lambda: trim_parameters(Printed(run_deck(place, "trim"), "trim"))) or {})
    values.update(attempt("inject", lambda: inject_parameters(Printed(run_deck(place, "inject"), "inject"))) or {})

    # PUMP
    pump_run = Printed(run_deck(place, "pump", {"vctrl_hold": basics["ring_vctrl_4g_v"], "window": STEP_WINDOW}),
                       "pump")
    values.update(pump_parameters(pump_run, STEP_WINDOW, place.vdd))

    # OFFSETS, at the icp that the controller picks at the sign-off reference
    icp = icp_rule(step_ratio(values, SIGN_OFF_REFERENCE, basics["ring_kv_ghz_per_v"]))
    offsets = offset_runs(place, basics, icp, values["cp_cap_pf"] * 1e-12, pump_current(values, icp))
    values.update({name: offsets[name] for name in ("loop_balance_ps", "sd_flip_ps", "pfd_reset_ps")})
    figures.update(offsets)
    figures["offset_icp"] = icp

    if problems:
        print_figures(figures)
        raise BenchError(f"no parameter file, since the {' and '.join(problems)} runs did not give their parameters")

    # PARAMETER FILE
    runs = ", ".join(str(DECKS[run].relative_to(ROOT)) for run in DECKS)
    parameters_file = place.folder / "params.txt"
    write_parameters(parameters_file, values, [
        f"generated by benches/model.py (signoff bench model) at corner {place.name}, do not edit",
        f"fitted from the runs of {runs} at that corner, in {place.folder}"])

    # ROWS
    # The model answers from the file just written, as the block models will.
    parameters = read_parameters(parameters_file)
    results = tracking_figures(parameters)
    bandwidth, worst = worst_bandwidth(results)
    sign_off = next(result for result in results if result.reference == SIGN_OFF_REFERENCE)
    jitter = supply_jitter(parameters, sign_off.gain)

    figures["sc_min"] = least_coupling(parameters)
    figures["ks"] = parameters["ring_ks"]
    for result in results:
        rate = round(result.reference / 1e6)
        figures[f"band_at_{rate}"] = result.band
        figures[f"kv_ghz_per_v_at_{rate}"] = result.kv / 1e9
        figures[f"icp_at_{rate}"] = result.pick
        figures[f"ki_at_{rate}"] = result.gain
        for code, value in enumerate(result.bandwidths):
            figures[f"tracking_bw_mhz_at_{rate}_icp{code}"] = value / 1e6
    figures["ki_spread"] = gain_spread(results)
    figures["tracking_bw_mhz"] = bandwidth / 1e6
    figures["sj_settled_pp_ps"] = jitter["settled"] * 1e12
    figures["sj_tone_pp_ps"] = jitter["tone"] * 1e12
    figures["sj_transient_pp_ps"] = jitter["transient"] * 1e12
    figures["sj_pp_ps"] = jitter["worst"] * 1e12
    print(f"note: tracking_bw_mhz is the worst at {round(worst.reference / 1e6)} MHz in, at the icp that "
          "model.controller.icp_rule picks, since the controller's lock-time run does not exist yet")

    # LOCK TIME
    try:
        print(f"lock_time_us = {lock_time(parameters_file, SIGN_OFF_REFERENCE):.6g}")
    except BenchError as missing:
        print(f"model: lock_time_us not run: {missing}", file=sys.stderr)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, MeasurementError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
