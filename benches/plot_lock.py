#!/usr/bin/env python3
"""Lock transient of the transistor loop: phase error at the mux and vctrl against time."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gibrax.lock import phase_errors  # noqa: E402
from gibrax.waveform import differential_crossings, read_wrdata  # noqa: E402
from lock import LOCK_CYCLES, T_REF  # noqa: E402


def main(run, picture):
    probes = ["v(xg.ref_inj)", "v(xg.ref_injb)", "v(xg.p3)", "v(xg.n3)", "v(vctrl)"]
    wave = read_wrdata(Path(run) / "lock" / "waves.txt", probes)
    reference = differential_crossings(wave.time, wave["v(xg.ref_inj)"], wave["v(xg.ref_injb)"])
    # the run ends one edge after LOCK_CYCLES + 1 injected edges; earlier edges pass with injection off
    reference = reference[reference > reference[-1] - (LOCK_CYCLES + 1.5) * T_REF]
    ring = differential_crossings(wave.time, wave["v(xg.p3)"], wave["v(xg.n3)"])
    errors = phase_errors(reference, ring)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(reference * 1e9, errors * 1e12, "o-", markersize=3)
    top.axhspan(-2, 2, color="0.9")
    top.set_ylabel("error at mux (ps)")
    top.set_title("Lock from a 20 ps phase error, tt, 4.0 GHz (schematic)")
    bottom.plot(wave.time * 1e9, wave["v(vctrl)"] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
