#!/usr/bin/env python3
"""Block runs at one corner for the behavioural fit: the model bench's runs and a few of our own."""

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gibrax import MeasurementError  # noqa: E402
from gibrax.waveform import crossings, read_wrdata  # noqa: E402
from model.controller import icp_rule  # noqa: E402
from model.figures import SIGN_OFF_REFERENCE, STEP_WINDOW, pump_current, step_ratio  # noqa: E402
from model.fit import Printed, inject_parameters, pump_parameters, ring_basics, ring_tables, trim_parameters  # noqa: E402
from model.loop import ModelError  # noqa: E402
from model.offset import reference_latencies  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# Our own runs join the model bench's table, so that it runs them with the same header and netlist.
bench.DECKS.update({
    "ref_buf": ROOT / "benches" / "ref_buf.sp",
    "outbuf": ROOT / "benches" / "outbuf.sp",
    "bias_sweep": ROOT / "behavioural" / "bias_sweep.sp",
})

VDD = re.compile(r"^\.param\b.*\bvdd\s*=\s*([0-9.eE+-]+)", re.I | re.M)
FB_WINDOW = 50e-12       # an fb edge this soon after a p3 edge is that edge's


def header_supply(header):
    match = VDD.search(Path(header).read_text())
    if not match:
        raise bench.BenchError(f"{header} sets no vdd")
    return float(match.group(1))


def fb_gate_delay(wave, supply):
    """p3 to fb at mid-supply, mean over the p3 edges that fb follows.

    fb also rises with the window when p3 is already high, so only an fb edge within
    FB_WINDOW of a p3 edge counts.
    """
    half = supply / 2
    ring = crossings(wave.time, wave["v(p3)"], "rise", half)
    gated = crossings(wave.time, wave["v(fb)"], "rise", half)
    delays = []
    for moment in ring:
        later = gated[(gated > moment) & (gated < moment + FB_WINDOW)]
        if later.size:
            delays.append(later[0] - moment)
    if not delays:
        raise ModelError("fb followed no p3 edge in the latency run")
    return float(np.mean(delays))


def offset_figures(place, values):
    """PFD balance, detector flip and reset width, and the reference path's latencies."""
    basics = {name: values[name] for name in ("ring_band_4g", "ring_kv_ghz_per_v", "ring_vctrl_4g_v")}
    icp = icp_rule(step_ratio(values, SIGN_OFF_REFERENCE, basics["ring_kv_ghz_per_v"]))
    offsets = bench.offset_runs(place, basics, icp, values["cp_cap_pf"] * 1e-12, pump_current(values, icp))
    figures = {name: offsets[name] for name in ("loop_balance_ps", "sd_flip_ps", "pfd_reset_ps")}

    wave = read_wrdata(place.folder / "offset_latency" / "offset.txt", bench.WAVES + ["v(fb)"])
    latencies = reference_latencies(wave, bench.LATENCY_EDGE, place.vdd)
    figures.update({
        "offset_icp": icp,
        "latency_inject_ps": latencies.injection * 1e12,
        "latency_detector_ps": latencies.detector * 1e12,
        "ring_skew_ps": latencies.ring_skew * 1e12,
        "fb_gate_ps": fb_gate_delay(wave, place.vdd) * 1e12,
    })
    return figures


def printed_pair(place, run, names):
    printed = Printed(bench.run_deck(place, run), run)
    return {f"{run}_{name}": printed.number(name) for name in names}


def bias_figures(place):
    printed = Printed(bench.run_deck(place, "bias_sweep"), "bias_sweep")
    figures = {name: printed.number(name) for name in ("preset_level_v", "preset_res_kohm", "fin_charge_ff")}
    point = 0
    while f"bias_vctrl_v_{point}" in printed:
        for name in ("bias_vctrl_v", "bias_vbn_v", "bias_vbp_v", "stage_dn_ua", "stage_up_ua"):
            figures[f"{name}_{point}"] = printed.number(f"{name}_{point}")
        point += 1
    if point < 2:
        raise ModelError("the bias sweep printed no ring biases")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--header", required=True, type=Path)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--folder", required=True, type=Path)
    arguments = parser.parse_args()

    place = bench.Corner(arguments.corner, arguments.header.resolve(), arguments.netlist.resolve(),
                         arguments.folder.resolve(), header_supply(arguments.header))
    place.folder.mkdir(parents=True, exist_ok=True)
    values = {"vdd_v": place.vdd}
    absent = []

    # RING, TRIM, INJECTION AND PUMP
    ring = Printed(bench.run_deck(place, "ring"), "ring")
    values.update(ring_basics(ring))
    values.update(ring_tables(ring, values))
    values.update(trim_parameters(Printed(bench.run_deck(place, "trim"), "trim")))
    try:
        values.update(inject_parameters(Printed(bench.run_deck(place, "inject"), "inject")))
    except bench.BenchError as missing:
        if not bench.DECKS["inject"].is_file():
            absent.append(str(missing))
        else:
            raise
    pump_run = Printed(bench.run_deck(place, "pump", {"vctrl_hold": values["ring_vctrl_4g_v"], "window": STEP_WINDOW}),
                       "pump")
    values.update(pump_parameters(pump_run, STEP_WINDOW, place.vdd))

    # OFFSETS AND LATENCIES
    values.update(offset_figures(place, values))

    # BUFFERS AND BIAS
    values.update(printed_pair(place, "ref_buf", ("delay_ps", "edge_ps")))
    values.update(printed_pair(place, "outbuf", ("delay_ps", "edge_ps")))
    values.update(bias_figures(place))

    # FIGURES FILE
    lines = [f"# generated by behavioural/block_runs.py at corner {place.name}, do not edit",
             f"# block runs in {place.folder}"]
    lines += [f"# not run: {reason}" for reason in absent]
    lines += [f"{name} = {value:.9g}" for name, value in values.items()]
    (place.folder / "figures.txt").write_text("\n".join(lines) + "\n")
    for run, seconds in bench.CPU_SECONDS.items():
        print(f"cpu_{run}_s = {seconds:.3g}")
    print(f"cpu_min = {bench.child_cpu() / 60:.3g}")
    for reason in absent:
        print(f"block_runs: not run: {reason}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ModelError, MeasurementError) as failure:
        print(f"block_runs: {failure}", file=sys.stderr)
        sys.exit(1)
