#!/usr/bin/env python3
"""Block runs for the behavioural loop at one corner: the model bench, then the few runs it does not make."""

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gibrax import MeasurementError  # noqa: E402
from gibrax.bench import BenchError, Corner, run_bench  # noqa: E402
from gibrax.waveform import crossings, read_wrdata  # noqa: E402
from model.figures import SIGN_OFF_REFERENCE  # noqa: E402
from model.fit import Printed  # noqa: E402
from model.loop import ModelError  # noqa: E402
from model.offset import reference_latencies  # noqa: E402
from model.params import read_parameters  # noqa: E402

MODEL_BENCH = ROOT / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", MODEL_BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# Our own runs join the model bench's table, so that run_deck runs them as it runs its own.
bench.DECKS.update({
    "ref_buf": ROOT / "benches" / "ref_buf.sp",
    "outbuf": ROOT / "benches" / "outbuf.sp",
    "bias_sweep": ROOT / "behavioural" / "bias_sweep.sp",
})

VDD = re.compile(r"^\.param\b.*\bvdd\s*=\s*([0-9.eE+-]+)", re.I | re.M)
RATE = round(SIGN_OFF_REFERENCE / 1e6)
LATENCY_RUN = Path("model") / "offset_latency" / "offset.txt"   # the model bench's first offset run
LATENCY_WAVES = ["v(ref_in)", "v(ref_inj)", "v(ref_injb)", "v(ref_pfd_s)", "v(p3)", "v(n3)", "v(fb)"]
FB_WINDOW = 50e-12       # an fb edge this soon after a p3 edge is that edge's


def header_supply(header):
    match = VDD.search(Path(header).read_text())
    if not match:
        raise BenchError(f"{header} sets no vdd")
    return float(match.group(1))


# MODEL BENCH

def model_bench(place):
    """The model bench at this corner in a folder of this run, as signoff would run it."""
    printed = run_bench(MODEL_BENCH, place, place.folder / "model")
    return read_parameters(place.folder / "model" / "params.txt"), printed


def loop_codes(printed):
    """Where the behavioural loop runs: the offset runs' operating point and the codes the controller locked with.

    Both come from the model bench's controller on the set it fitted, and must agree on band and icp.
    """
    if printed.number(f"locked_at_{RATE}") != 1:
        raise ModelError(f"the controller did not lock on the fitted model at {RATE} MHz")
    figures = {name: printed.number(name) for name in ("offset_band", "offset_icp", "offset_vctrl_v")}
    figures.update({f"{code}_at_{RATE}": printed.number(f"{code}_at_{RATE}") for code in ("band", "trim", "icp")})
    for code in ("band", "icp"):
        if figures[f"{code}_at_{RATE}"] != figures[f"offset_{code}"]:
            raise ModelError(f"the controller locked with {code} {figures[f'{code}_at_{RATE}']:g}, "
                             f"the offset runs were made at {figures[f'offset_{code}']:g}")
    return figures


# OFFSET LATENCY RUN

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


def latency_figures(wave, supply):
    """The reference path's latencies from ref_in's crossing, as the behavioural deck reads them, and the fb gate."""
    rises = crossings(wave.time, wave["v(ref_in)"], "rise", supply / 2)
    if rises.size == 0:
        raise ModelError("ref_in never rises in the latency run")
    latencies = reference_latencies(wave, float(rises[0]), supply)
    return {
        "latency_inject_ps": latencies.injection * 1e12,
        "latency_detector_ps": latencies.detector * 1e12,
        "ring_skew_ps": latencies.ring_skew * 1e12,
        "fb_gate_ps": fb_gate_delay(wave, supply) * 1e12,
    }


# BUFFERS AND BIAS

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

    place = Corner(arguments.corner, arguments.header.resolve(), arguments.netlist.resolve(),
                   arguments.folder.resolve(), header_supply(arguments.header))
    place.folder.mkdir(parents=True, exist_ok=True)

    # MODEL BENCH
    before = bench.child_cpu()
    parameters, printed = model_bench(place)
    model_cpu = bench.child_cpu() - before
    values = dict(parameters)
    values.update(loop_codes(Printed(printed, "model")))
    values.update(latency_figures(read_wrdata(place.folder / LATENCY_RUN, LATENCY_WAVES), place.vdd))

    # BUFFERS AND BIAS
    values.update(printed_pair(place, "ref_buf", ("delay_ps", "edge_ps")))
    values.update(printed_pair(place, "outbuf", ("delay_ps", "edge_ps")))
    values.update(bias_figures(place))

    # FIGURES FILE
    lines = [f"# generated by behavioural/block_runs.py at corner {place.name}, do not edit",
             f"# model bench (benches/model.py) and block runs in {place.folder}"]
    lines += [f"{name} = {value:.9g}" for name, value in values.items()]
    (place.folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print(f"cpu_model_bench_s = {model_cpu:.3g}")
    for run, seconds in bench.CPU_SECONDS.items():
        print(f"cpu_{run}_s = {seconds:.3g}")
    print(f"cpu_min = {bench.child_cpu() / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, MeasurementError) as failure:
        print(f"block_runs: {failure}", file=sys.stderr)
        sys.exit(1)
