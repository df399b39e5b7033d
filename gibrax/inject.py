"""Coupling strength, neutral point, select margins and runts from phase-step runs of the injection mux."""

import numpy as np

from gibrax.waveform import MeasurementError, check_edges


# PHASE SHIFT

def matched_shifts(edges, unperturbed):
    """Each edge minus the nearest unperturbed edge.

    An edge with no unperturbed edge within a quarter of the unperturbed run's median
    period has lost or gained a cycle, which no shift describes, so it fails.
    """
    edges = check_edges(edges, "perturbed edges")
    unperturbed = check_edges(unperturbed, "unperturbed edges")
    if unperturbed.size < 2:
        raise MeasurementError(f"{unperturbed.size} unperturbed edge(s), two at least are needed for a period")
    period = np.median(np.diff(unperturbed))
    after = np.clip(np.searchsorted(unperturbed, edges), 1, unperturbed.size - 1)
    nearest = np.where(edges - unperturbed[after - 1] < unperturbed[after] - edges,
                       unperturbed[after - 1], unperturbed[after])
    shifts = edges - nearest
    far = np.flatnonzero(np.abs(shifts) > period / 4)
    if far.size:
        raise MeasurementError(
            f"edge at {edges[far[0]]:.6g} s is {shifts[far[0]] * 1e12:.1f} ps from every unperturbed edge")
    return shifts


def phase_shift(edges, unperturbed, after, skip=2, count=2, tolerance=0.05e-12, relative=0.02):
    """Settled shift of the ring's phase against the unperturbed run, positive when the ring moved later.

    The first `skip` edges after `after` still carry the injected cycle's transient and are
    left out. The next `count` edges must agree within tolerance + relative * |shift|, or
    the ring has not settled and the shift fails.
    """
    edges = check_edges(edges, "perturbed edges")
    if skip < 0 or count < 1:
        raise ValueError("skip must not be negative and count must be at least 1")
    later = edges[edges > after][skip:skip + count]
    if later.size < count:
        raise MeasurementError(f"{later.size} ring edge(s) after the first {skip} past the window, {count} needed")
    shifts = matched_shifts(later, unperturbed)
    shift = float(np.mean(shifts))
    spread = float(np.ptp(shifts))
    if spread > tolerance + relative * abs(shift):
        raise MeasurementError(
            f"the ring has not settled: shifts {', '.join(f'{s * 1e12:.3f}' for s in shifts)} ps")
    return shift


# COUPLING

def _cases(errors, shifts):
    errors = np.asarray(errors, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if errors.ndim != 1 or errors.shape != shifts.shape:
        raise MeasurementError("errors and shifts must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(shifts))):
        raise MeasurementError("NaN or infinite error or shift")
    return errors, shifts


def _fit(errors, shifts):
    """Polynomial through the cases: a line through two, a parabola through three or more.

    The parabola takes in the bend that a larger step gives, which a line through steps of
    both signs would turn into an offset of the neutral point.
    """
    errors, shifts = _cases(errors, shifts)
    if errors.size < 2 or np.unique(errors).size < min(errors.size, 3):
        raise MeasurementError(f"{np.unique(errors).size} different error(s) among the cases, too few for a fit")
    return np.polyfit(errors, shifts, min(errors.size - 1, 2))


def neutral_point(errors, shifts):
    """Error at which injection moves the ring by nothing, from the cases around it.

    The cases must move the ring both ways, so that the point is found between them and not
    extrapolated, and the shift must fall there: injection that pushes a late ring later is
    no coupling.
    """
    errors, shifts = _cases(errors, shifts)
    if not (shifts.min() < 0 < shifts.max()):
        raise MeasurementError("the cases do not move the ring both ways, so the neutral point is not between them")
    fit = _fit(errors, shifts)
    roots = np.roots(fit)
    roots = np.real(roots[(np.abs(np.imag(roots)) < 1e-18) & (np.real(roots) >= errors.min())
                          & (np.real(roots) <= errors.max())])
    falling = [root for root in roots if np.polyval(np.polyder(fit), root) < 0]
    if len(falling) != 1:
        raise MeasurementError(f"the shift does not fall through zero exactly once between the cases "
                               f"({len(falling)} times)")
    return float(falling[0])


def fit_at(errors, shifts, error):
    """Shift that the fit through the cases gives at one error."""
    return float(np.polyval(_fit(errors, shifts), error))


def couplings(errors, shifts, neutral, offset=0.0, least=0.5e-12):
    """S_c of each case: the share of its step from the neutral point that one window removes.

    offset is the shift that the series shows at the neutral point itself. It is zero for
    the ring's settled phase, and not for one output of the pair alone.
    """
    errors, shifts = _cases(errors, shifts)
    if not (np.isfinite(neutral) and np.isfinite(offset)):
        raise MeasurementError("the neutral point or the offset is not a number")
    steps = errors - neutral
    small = np.flatnonzero(np.abs(steps) < least)
    if small.size:
        raise MeasurementError(
            f"case {small[0]} is {steps[small[0]] * 1e12:.2f} ps from the neutral point, too close for a coupling")
    return -(shifts - offset) / steps


# SELECT WINDOW

def level_crossings(time, signal, level):
    """Every time the signal crosses the level, either way, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be one-dimensional, of equal length and two samples at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("NaN or infinite sample in time or signal")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    above = signal >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def quiet_margin(time, signal, moment, level, side):
    """Time from the moment to the nearer end of the span in which the signal stays on one side of the level.

    side is "below" or "above". The margin is negative by the distance to the nearest
    crossing when the signal is on the wrong side at the moment. A span that runs off
    either end of the record cannot be measured and fails.
    """
    if side not in ("below", "above"):
        raise ValueError(f"side must be 'below' or 'above', not {side!r}")
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"moment {moment:.6g} s is outside the record")
    crossings = level_crossings(time, signal, level)
    before = crossings[crossings <= moment]
    after = crossings[crossings > moment]
    if before.size == 0 or after.size == 0:
        raise MeasurementError(f"the signal does not cross {level:.3g} V on both sides of {moment:.6g} s")
    value = np.interp(moment, time, signal)
    inside = value < level if side == "below" else value > level
    distance = min(moment - before[-1], after[0] - moment)
    return distance if inside else -distance


def runt(time, signal, start, stop):
    """Height of the largest pulse inside [start, stop] that leaves the signal's path and comes back.

    A monotonic movement gives zero. A bump counts by the lesser of its rise from the start
    and its fall to the end, and a dip likewise.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("NaN or infinite sample in time or signal")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"span {start:.6g} to {stop:.6g} s is not inside the record")
    inside = (time > start) & (time < stop)
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    first, last = values[0], values[-1]
    bump = min(values.max() - first, values.max() - last)
    dip = min(first - values.min(), last - values.min())
    return float(max(bump, dip, 0.0))
