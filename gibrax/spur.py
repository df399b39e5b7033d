"""Reference spurs of the output clock from its edge times."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from gibrax.waveform import HYSTERESIS, VDD, MeasurementError, check_edges, crossings, read_wrdata

RATIO = 16
MIN_CYCLES = 2


@dataclass
class EdgePattern:
    """Time deviation of each output edge of a reference cycle, and the spurs it gives."""
    sense: str
    output_frequency: float  # Hz
    deviations: np.ndarray  # s, one row per reference cycle, one column per output edge
    pattern: np.ndarray  # s, deviations averaged over the cycles
    spurs: np.ndarray  # dBc at 1, 2 ... ratio/2 times the reference rate

    @property
    def largest(self):
        """(dBc, multiple of the reference rate) of the largest spur."""
        index = int(np.argmax(self.spurs))
        return float(self.spurs[index]), index + 1


@dataclass
class SpurResult:
    rising: EdgePattern
    falling: EdgePattern | None

    @property
    def patterns(self):
        return [self.rising] if self.falling is None else [self.rising, self.falling]

    @property
    def largest(self):
        """(dBc, multiple of the reference rate, edge sense) of the largest spur over both edge senses."""
        best = max(self.patterns, key=lambda pattern: pattern.largest[0])
        value, multiple = best.largest
        return value, multiple, best.sense

    def figures(self):
        value, multiple, _ = self.largest
        values = {"spur_dbc": value, "spur_multiple": multiple}
        for pattern in self.patterns:
            for multiple, spur in enumerate(pattern.spurs, start=1):
                values[f"spur_{pattern.sense}_dbc_{multiple:02d}"] = spur
            values[f"deviation_{pattern.sense}_pp_ps"] = np.ptp(pattern.pattern) * 1e12
        return values


# TIME DEVIATIONS

def cycle_edges(reference_edges, edges, ratio=RATIO, what="output edges"):
    """Output edges of each complete reference cycle [t_k, t_k+1), one row per cycle."""
    reference = check_edges(reference_edges, "reference edges")
    edges = check_edges(edges, what)
    if reference.size < MIN_CYCLES + 1:
        raise MeasurementError(f"{reference.size} reference edge(s), {MIN_CYCLES + 1} at least are needed")
    first = np.searchsorted(edges, reference, side="left")
    counts = np.diff(first)
    wrong = np.flatnonzero(counts != ratio)
    if wrong.size:
        cycle = int(wrong[0])
        raise MeasurementError(f"{what}: reference cycle {cycle} holds {counts[cycle]} edges, not {ratio}")
    return edges[first[0]:first[-1]].reshape(-1, ratio)


def time_deviations(reference_edges, edges, ratio=RATIO, what="output edges"):
    """Deviation of each output edge from a uniform grid, and the grid's period.

    The period is taken between edges of the same index in the first and last cycle,
    so a pattern that repeats every reference cycle does not tilt the grid, while a
    steady frequency error is removed.
    """
    rows = cycle_edges(reference_edges, edges, ratio, what)
    cycles = rows.shape[0]
    period = np.mean(rows[-1] - rows[0]) / ((cycles - 1) * ratio)
    if not period > 0:
        raise MeasurementError(f"{what}: no positive output period")
    grid = period * np.arange(rows.size).reshape(rows.shape)
    deviations = rows - grid
    return deviations - deviations.mean(), period


# SPURS

def spurs_dbc(pattern, output_frequency):
    """Phase-modulation sidebands of a time-deviation pattern that repeats every reference cycle.

    A deviation a·sin(2π·k·f_ref·t) gives sidebands at ±k·f_ref of π·f_out·a against the
    carrier. Multiple ratio/2 sits at half the output rate, where edges of one sense see
    only the part of a tone in phase with them.
    """
    pattern = np.asarray(pattern, dtype=float)
    ratio = pattern.size
    if ratio < 2 or not np.all(np.isfinite(pattern)):
        raise MeasurementError("a pattern needs two finite deviations at least")
    coefficients = np.fft.rfft(pattern)[1:ratio // 2 + 1] / ratio
    amplitude = 2 * np.abs(coefficients)
    if ratio % 2 == 0:
        amplitude[-1] /= 2
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.pi * output_frequency * amplitude)


def edge_pattern(reference_edges, edges, sense="rising", ratio=RATIO):
    deviations, period = time_deviations(reference_edges, edges, ratio, f"{sense} output edges")
    pattern = deviations.mean(axis=0)
    return EdgePattern(sense, 1 / period, deviations, pattern, spurs_dbc(pattern, 1 / period))


def measure_spur(reference_edges, rising_edges, falling_edges=None, ratio=RATIO):
    """Spurs at every multiple of the reference rate up to half the output rate.

    Every complete reference cycle must hold exactly ratio output edges of each sense
    given, and at least MIN_CYCLES cycles are needed.
    """
    rising = edge_pattern(reference_edges, rising_edges, "rising", ratio)
    falling = None if falling_edges is None else edge_pattern(reference_edges, falling_edges, "falling", ratio)
    return SpurResult(rising, falling)


def measure_spur_waveform(waveform, reference, output, level=VDD / 2, hysteresis=HYSTERESIS, cycles=None,
                          ratio=RATIO):
    """Spurs from a reference and an output column, on the last given number of reference cycles."""
    time = waveform.time
    reference_edges = crossings(time, waveform[reference], "rise", level, hysteresis)
    if cycles is not None:
        if reference_edges.size < cycles + 1:
            raise MeasurementError(f"{reference_edges.size} reference edges, {cycles + 1} are needed")
        reference_edges = reference_edges[-cycles - 1:]
    rising = crossings(time, waveform[output], "rise", level, hysteresis)
    falling = crossings(time, waveform[output], "fall", level, hysteresis)
    return measure_spur(reference_edges, rising, falling, ratio)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gibrax.spur",
        description="Print the reference spurs of an ngspice wrdata file as name = number lines.")
    parser.add_argument("file")
    parser.add_argument("--ref", required=True, help="reference column, such as v(xg.ref_inj)")
    parser.add_argument("--out", required=True, help="output clock column, such as v(clk_out)")
    parser.add_argument("--cycles", type=int, default=None, help="last reference cycles measured")
    parser.add_argument("--ratio", type=int, default=RATIO, help="output edges in every reference cycle")
    parser.add_argument("--vdd", type=float, default=VDD, help="supply in V, edges are taken at half of it")
    args = parser.parse_args(argv)

    try:
        waveform = read_wrdata(args.file, (args.ref, args.out))
        result = measure_spur_waveform(waveform, args.ref, args.out, level=args.vdd / 2, cycles=args.cycles,
                                       ratio=args.ratio)
        figures = result.figures()
    except MeasurementError as error:
        print(f"gibrax.spur: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for pattern in result.patterns:
        print(f"deviation_{pattern.sense}_ps: " + " ".join(f"{value * 1e12:.3f}" for value in pattern.pattern))
    return 0


if __name__ == "__main__":
    sys.exit(main())
