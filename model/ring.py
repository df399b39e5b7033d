import numpy as np

from model.fit import VCTRL_RANGE
from model.loop import ModelError
from model.params import tune_points

SEARCH_STEPS = 60


def frequency(parameters, band, vctrl):
    """Ring frequency in GHz as the block models have it.

    Every band takes the 4 GHz band's tuning curve, drawn piecewise linear and scaled between the
    band's own ends, as models/bias.sv and models/band_bank.sv do.
    """
    points = tune_points(parameters)
    voltages = [parameters[f"ring_tune_v_{point}"] for point in range(points)]
    frequencies = [parameters[f"ring_tune_ghz_{point}"] for point in range(points)]
    low, high = (np.interp(end, voltages, frequencies) for end in VCTRL_RANGE)
    share = (np.interp(vctrl, voltages, frequencies) - low) / (high - low)
    slow = parameters[f"ring_f_slow_ghz_{band:02d}"]
    fast = parameters[f"ring_f_fast_ghz_{band:02d}"]
    return slow + (fast - slow) * share


def model_vctrl(parameters, band, target):
    """vctrl at which the block models run the ring at the target frequency (GHz) in a band."""
    low, high = VCTRL_RANGE
    if not frequency(parameters, band, low) <= target <= frequency(parameters, band, high):
        raise ModelError(f"band {band} does not reach {target:g} GHz in the fine range")
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        if frequency(parameters, band, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2
