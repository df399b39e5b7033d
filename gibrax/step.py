"""Readings of a transistor loop run with a phase step: the count, the step, its correction and vctrl's pull."""

import numpy as np

from gibrax.waveform import MeasurementError, check_edges

RATE_BOUND = 0.2        # measured pull against the model's
LEAST_CORRECTION = 0.1  # share of the step, to stand clear of rounding
PERIOD_SPREAD = 1e-12   # largest spread of the reference periods outside the step


def samples(time, values, moments):
    """Values at the given moments, linear between samples, each moment inside the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(moments))):
        raise MeasurementError("NaN or infinite value or moment")
    if moments.size == 0 or moments.min() < time[0] or moments.max() > time[-1]:
        raise MeasurementError(f"moments outside the record ({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(moments, time, values)


def step_size(reference_edges, cycle):
    """How far the reference edge of a cycle and every later one came late, from the cycle before it.

    The other cycles give the period, so a positive step is a longer cycle, and the ring then reads early.
    """
    edges = check_edges(reference_edges, "reference edges")
    periods = np.diff(edges)
    if not 1 <= cycle < edges.size or periods.size < 3:
        raise MeasurementError(f"no step at reference edge {cycle} of {edges.size}")
    others = np.delete(periods, cycle - 1)
    if np.ptp(others) > PERIOD_SPREAD:
        raise MeasurementError("the reference moves in more than one cycle")
    return float(periods[cycle - 1] - np.median(others))


def correction(errors, cycle, step):
    """Share of the step that the next cycle takes back, beyond the trend of the two cycles before the step.

    errors[cycle] is the first error after a step that moved the error by -step. It is positive when the
    loop pulls the error back against the step.
    """
    errors = np.asarray(errors, dtype=float)
    if not 2 <= cycle < errors.size - 1:
        raise MeasurementError(f"no cycle before and after the step at {cycle} of {errors.size}")
    if not np.all(np.isfinite(errors[cycle - 2:cycle + 2])):
        raise MeasurementError("a cycle around the step has no ring edge")
    if not np.isfinite(step) or step == 0:
        raise MeasurementError(f"a step of {step} has no direction")
    trend = errors[cycle - 1] - errors[cycle - 2]
    return float((errors[cycle + 1] - errors[cycle] - trend) / step)


def pump_line(errors, changes):
    """Straight line through each cycle's vctrl change against its error: the slope, and the error where it is zero."""
    errors = np.asarray(errors, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if errors.ndim != 1 or errors.shape != changes.shape or errors.size < 3:
        raise MeasurementError(f"{errors.size} errors against {changes.size} vctrl changes, three at least")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(changes))):
        raise MeasurementError("an error or a vctrl change is not finite")
    if np.ptp(errors) == 0:
        raise MeasurementError("every cycle has the same error, so the line has no slope")
    if np.ptp(changes) == 0:
        raise MeasurementError("vctrl changes alike in every cycle, so it does not follow the error")
    slope, intercept = np.polyfit(errors, changes, 1)
    return float(slope), float(-intercept / slope)


def transistor_verdict(counts, ratio, taken_back, rate, model_rate, offset):
    """Checks of the run, each True when it holds.

    count: every reference cycle holds exactly ratio output cycles.
    correction: the cycle after the step takes back at least LEAST_CORRECTION of it.
    toward: vctrl moves against its start offset.
    rate: the measured pull is within RATE_BOUND of the model's, with the same sign.
    """
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasurementError("no reference cycle counted")
    values = np.array([taken_back, rate, model_rate, offset], dtype=float)
    if not np.all(np.isfinite(values)) or offset == 0 or model_rate == 0:
        raise MeasurementError(f"correction {taken_back}, rates {rate} and {model_rate} and offset {offset} "
                               "cannot be judged")
    ratio_to_model = rate / model_rate
    return {"count": bool(np.all(counts == ratio)),
            "correction": taken_back >= LEAST_CORRECTION,
            "toward": rate * offset < 0,
            "rate": abs(ratio_to_model - 1) <= RATE_BOUND}
