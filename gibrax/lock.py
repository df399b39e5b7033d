"""Lock verdict of the injection loop from reference, ring and output edges."""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from gibrax.waveform import (HYSTERESIS, VDD, MeasurementError, check_edges, count_edges, crossings,
                             read_wrdata)

CYCLES = 8  # reference cycles judged at the end of the run
RATIO = 16
TOLERANCE = 2e-12


@dataclass
class LockResult:
    locked: bool
    settle_time: float | None  # s, None if the error never stays within tolerance
    final_error: float  # s, NaN if the last cycle has no ring edge
    worst_error: float  # s, magnitude, inf for a missing ring edge
    worst_cycle: int
    cycles_checked: int
    missing_edges: int
    ring_period: float  # s
    period_drift: float  # s per reference cycle
    reference_edges: np.ndarray = field(repr=False)
    counts: np.ndarray = field(repr=False)
    errors: np.ndarray = field(repr=False)

    def figures(self):
        """Figures in bench units. A figure that could not be measured is left out."""
        values = {
            "locked": int(self.locked),
            "settle_ns": None if self.settle_time is None else self.settle_time * 1e9,
            "final_error_ps": self.final_error * 1e12,
            "worst_error_ps": self.worst_error * 1e12,
            "worst_cycle": self.worst_cycle,
            "cycles_checked": self.cycles_checked,
            "missing_edges": self.missing_edges,
            "ring_period_ps": self.ring_period * 1e12,
            "period_drift_fs": self.period_drift * 1e15,
        }
        return {name: value for name, value in values.items() if value is not None and np.isfinite(value)}


# PHASE ERROR

def phase_errors(reference_edges, ring_edges, period=None):
    """Nearest ring edge minus each reference edge, positive when the ring is late.

    A reference edge with no ring edge closer than half a period gets NaN.
    The period defaults to the median spacing of the ring edges, and a ring
    with fewer than two edges leaves every reference edge unmatched.
    """
    reference = check_edges(reference_edges, "reference edges")
    ring = check_edges(ring_edges, "ring edges")
    errors = np.full(reference.size, np.nan)
    if period is None:
        if ring.size < 2:
            return errors
        period = np.median(np.diff(ring))
    if ring.size == 0:
        return errors

    after = np.searchsorted(ring, reference)
    late = np.where(after < ring.size, ring[np.minimum(after, ring.size - 1)] - reference, np.inf)
    early = np.where(after > 0, ring[np.maximum(after - 1, 0)] - reference, -np.inf)
    nearest = np.where(late <= -early, late, early)
    found = np.abs(nearest) < period / 2
    errors[found] = nearest[found]
    return errors


def cycle_periods(reference_edges, ring_edges):
    """Mean ring period inside each reference cycle, NaN where fewer than two ring edges fall in it."""
    reference = check_edges(reference_edges, "reference edges")
    ring = check_edges(ring_edges, "ring edges")
    first = np.searchsorted(ring, reference[:-1])
    stop = np.searchsorted(ring, reference[1:])
    count = stop - first
    result = np.full(count.size, np.nan)
    enough = count >= 2
    result[enough] = (ring[stop[enough] - 1] - ring[first[enough]]) / (count[enough] - 1)
    return result


# VERDICT

def lock_verdict(reference_edges, output_edges, ring_edges, cycles=CYCLES, ratio=RATIO,
                 tolerance=TOLERANCE, period=None):
    """Judge the last complete reference cycles.

    Cycle k runs from reference edge k to edge k+1, and holds the output edges
    counted in it and the phase error at its opening edge. Locked needs that
    many complete cycles, each with exactly ratio output edges and an error
    within tolerance.
    """
    reference = check_edges(reference_edges, "reference edges")
    if reference.size < 2:
        raise MeasurementError(f"{reference.size} reference edge(s), so no complete reference cycle")
    counts = count_edges(reference, output_edges)
    errors = phase_errors(reference[:-1], ring_edges, period)
    total = counts.size
    first = max(total - cycles, 0)

    # settling
    within = np.abs(errors) <= tolerance
    outside = np.flatnonzero(~within)
    settle = 0 if outside.size == 0 else int(outside[-1]) + 1
    settle_time = float(reference[settle]) if settle < total else None

    # worst cycle
    magnitude = np.abs(errors[first:])
    magnitude[np.isnan(magnitude)] = np.inf
    worst = first + int(np.argmax(magnitude))

    # ring period and its drift
    ring_periods = cycle_periods(reference, ring_edges)[first:]
    measured = np.isfinite(ring_periods)
    ring_period = float(np.mean(ring_periods[measured])) if measured.any() else np.nan
    drift = np.nan
    if np.count_nonzero(measured) >= 2:
        index = np.arange(first, total)[measured]
        drift = float(np.polyfit(index, ring_periods[measured], 1)[0])

    locked = total >= cycles and bool(np.all(counts[first:] == ratio)) and bool(np.all(within[first:]))
    return LockResult(
        locked=locked,
        settle_time=settle_time,
        final_error=float(errors[-1]),
        worst_error=float(np.abs(errors[worst])) if np.isfinite(errors[worst]) else np.inf,
        worst_cycle=worst,
        cycles_checked=total - first,
        missing_edges=int(np.count_nonzero(np.isnan(errors[first:]))),
        ring_period=ring_period,
        period_drift=drift,
        reference_edges=reference,
        counts=counts,
        errors=errors,
    )


def measure_lock(waveform, reference, ring, output, level=VDD / 2, hysteresis=HYSTERESIS, **options):
    """Lock verdict from the rising edges of three columns of a waveform."""
    time = waveform.time
    edges = [crossings(time, waveform[name], "rise", level, hysteresis) for name in (reference, output, ring)]
    return lock_verdict(*edges, **options)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gibrax.lock",
        description="Print the lock figures of an ngspice wrdata file as name = number lines.")
    parser.add_argument("file")
    parser.add_argument("--ref", required=True, help="reference column at the mux, such as v(ref_inj)")
    parser.add_argument("--ring", required=True, help="ring column at the mux input, such as v(xg.p3)")
    parser.add_argument("--out", required=True, help="output clock column")
    parser.add_argument("--vdd", type=float, default=VDD, help="supply in V, edges are taken at half of it")
    parser.add_argument("--hysteresis", type=float, default=HYSTERESIS, help="band either side of the level in V")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles judged at the end")
    parser.add_argument("--ratio", type=int, default=RATIO, help="output edges in every reference cycle")
    parser.add_argument("--tolerance-ps", type=float, default=TOLERANCE * 1e12, help="largest phase error")
    args = parser.parse_args(argv)

    try:
        waveform = read_wrdata(args.file, (args.ref, args.ring, args.out))
        result = measure_lock(waveform, args.ref, args.ring, args.out, level=args.vdd / 2,
                              hysteresis=args.hysteresis, cycles=args.cycles, ratio=args.ratio,
                              tolerance=args.tolerance_ps * 1e-12)
    except MeasurementError as error:
        print(f"gibrax.lock: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
