#!/usr/bin/env python3
"""Settling run at one corner: the model bench into a folder, then the settling run on its fit."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gibrax import MeasurementError  # noqa: E402
from gibrax.bench import BenchError, Corner, run_bench  # noqa: E402
from gibrax.settle import settling_run  # noqa: E402
from model.figures import SIGN_OFF_REFERENCE  # noqa: E402
from model.fit import Printed  # noqa: E402
from model.loop import ModelError  # noqa: E402

MODEL_BENCH = ROOT / "benches" / "model.py"
LIMITS = ROOT / "signoff" / "gibrax.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
CELLS = tomllib.loads((ROOT / "signoff" / "gibrax.toml").read_text())["library"]["cells"]


def corner_files(name, folder, pdk_root):
    """The corner's header and the leaf cells, written as the sign-off configuration sets them."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise BenchError(f"no corner {name} in {LIMITS.name}")
    corner = corners[name]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = [f"* {name}", f".include {pdk_root}/asap7/models/ngspice/{MODELS[corner['process']]}",
             ".option seed=1 method=trap", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f"* {cell}\n{(ROOT / 'circuits' / f'{cell}.sp').read_text()}\n" for cell in CELLS))
    return Corner(name, header, netlist, folder / "model", float(corner["vdd"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", required=True, type=Path)
    parser.add_argument("--pdk-root", default="/opt/pdk")
    parser.add_argument("--model", type=Path, help="a model bench run of this corner to take, instead of a new one")
    parser.add_argument("--max-step-ps", type=float, default=None)
    arguments = parser.parse_args()

    folder = arguments.folder.resolve()
    place = corner_files(arguments.corner, folder, arguments.pdk_root)
    if arguments.model:
        place = Corner(place.name, place.header, place.netlist, arguments.model.resolve(), place.vdd)
    else:
        run_bench(MODEL_BENCH, place, place.folder)
    printed = Printed((place.folder / "command.log").read_text(), "model")
    rate = round(SIGN_OFF_REFERENCE / 1e6)
    if printed.number(f"locked_at_{rate}") != 1:
        raise ModelError(f"the controller did not lock on the fitted model at {rate} MHz")
    codes = {code: int(printed.number(f"{code}_at_{rate}")) for code in ("band", "trim", "icp")}
    print(f"codes = {codes}")
    options = {} if arguments.max_step_ps is None else {"max_step": arguments.max_step_ps * 1e-12}
    figures = settling_run(place, place.folder / "params.txt", codes, folder / "settle", **options)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, MeasurementError) as failure:
        print(f"settle_run: {failure}", file=sys.stderr)
        sys.exit(1)
