"""The loop's answer to a step of the reference phase, cycle by cycle, on a fitted set."""

import math

import numpy as np

from model.loop import ModelError, check_coupling, check_integral
from model.params import INJECT_CASES
from model.ring import frequency

KV_SPAN = 0.005          # V either side of vctrl for the block models' K_v


def coupling_at(parameters, step):
    """S_c of the inject table at a step (ps from the neutral point), linear between its cases."""
    steps = np.array([parameters[f"inj_step_ps_{case}"] for case in range(INJECT_CASES)], dtype=float)
    couplings = np.array([parameters[f"inj_sc_{case}"] for case in range(INJECT_CASES)], dtype=float)
    if np.any(np.diff(steps) <= 0):
        raise ModelError(f"the inject table's steps {steps.tolist()} do not rise")
    if not math.isfinite(step) or not steps[0] <= step <= steps[-1]:
        raise ModelError(f"a step of {step} ps is outside the inject table ({steps[0]} to {steps[-1]} ps)")
    return check_coupling(float(np.interp(step, steps, couplings)))


def ring_gain(parameters, band, vctrl):
    """K_v of the block models in a band at vctrl, in Hz/V."""
    rise = frequency(parameters, band, vctrl + KV_SPAN) - frequency(parameters, band, vctrl - KV_SPAN)
    return float(rise) / (2 * KV_SPAN) * 1e9


def step_errors(before, last, step, cycles, coupling, integral, balance=0.0):
    """Phase error at the mux from the cycle of a reference step on, started from the two errors before it.

    The ring's error follows e[k+1] = (1 - S_c) e[k] + d[k], where the drift d[k] = d[k-1] - K_i (e[k] - b)
    carries the pump's trim of the frequency and b is the error at which the pump balances.
    The two errors before the step fix the drift, and the step adds to the error of its own cycle.
    """
    coupling = check_coupling(coupling)
    integral = check_integral(integral)
    if not all(math.isfinite(value) for value in (before, last, step, balance)):
        raise ModelError("the start errors, the step and the balance must be finite")
    if cycles < 1:
        raise ModelError(f"{cycles} cycles to model")
    held = 1 - coupling

    drift = last - held * before - integral * (last - balance)
    errors = [held * last + drift + step]
    for _ in range(cycles - 1):
        drift -= integral * (errors[-1] - balance)
        errors.append(held * errors[-1] + drift)
    return np.array(errors)


def step_disagreement(model, measured, step):
    """Largest difference between the model's errors and the measured ones, cycle by cycle, as a share of the step."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape or model.size == 0:
        raise ModelError(f"{model.size} modelled errors against {measured.size} measured")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ModelError("a modelled or measured error is not finite")
    if not math.isfinite(step) or step == 0:
        raise ModelError(f"a step of {step} cannot scale the difference")
    return float(np.max(np.abs(model - measured)) / abs(step))


def pump_pull(errors, balance, slope):
    """Mean vctrl change per reference cycle that the pump gives for the errors, its slope times (e - b)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("the pump's pull needs one finite error a cycle")
    if not math.isfinite(balance) or not math.isfinite(slope) or slope <= 0:
        raise ModelError(f"balance {balance} and slope {slope} do not give a pump")
    return float(slope * np.mean(errors - balance))
