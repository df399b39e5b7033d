"""The ring's frequency against band and vctrl, from the band table and the 4 GHz band's tuning curve."""

import numpy as np

from model.fit import VCTRL_RANGE
from model.loop import ModelError
from model.params import BANDS, tune_points


class RingLaw:
    """Every band is taken to follow the tuning curve's shape between its own two ends.

    f_b(v) = f_slow_b + (f_fast_b - f_slow_b) s(v), where s runs from 0 at 0.15 V to 1 at 0.50 V
    along a cubic fitted to the 4 GHz band's curve. A starved ring's frequency follows its
    current, and the band capacitors scale every band alike, so the shape carries over.
    """

    def __init__(self, parameters):
        self.slow = np.array([parameters[f"ring_f_slow_ghz_{band:02d}"] for band in range(BANDS)])
        self.fast = np.array([parameters[f"ring_f_fast_ghz_{band:02d}"] for band in range(BANDS)])
        points = tune_points(parameters)
        voltages = np.array([parameters[f"ring_tune_v_{point}"] for point in range(points)])
        frequencies = np.array([parameters[f"ring_tune_ghz_{point}"] for point in range(points)])
        self.curve = np.polynomial.Polynomial.fit(voltages, frequencies, 3)
        self.low, self.high = self.curve(VCTRL_RANGE[0]), self.curve(VCTRL_RANGE[1])
        slopes = self.curve.deriv()(np.linspace(*VCTRL_RANGE, 50))
        if np.min(slopes) <= 0:
            raise ModelError("the cubic through the tuning curve does not rise over the whole fine range")

    def shape(self, vctrl):
        return (self.curve(vctrl) - self.low) / (self.high - self.low)

    def frequency(self, band, vctrl):
        return self.slow[band] + (self.fast[band] - self.slow[band]) * self.shape(vctrl)

    def band_for(self, target):
        """The band whose fine range reaches the target and whose centre is nearest it in period."""
        reaching = [band for band in range(BANDS) if self.slow[band] <= target <= self.fast[band]]
        if not reaching:
            raise ModelError(f"no band reaches {target} GHz")
        centres = (self.slow + self.fast) / 2
        return min(reaching, key=lambda band: abs(1 / centres[band] - 1 / target))

    def operating_point(self, target):
        """(band, vctrl, K_v in GHz/V) where the ring runs at the target frequency in GHz."""
        band = self.band_for(target)
        share = (target - self.slow[band]) / (self.fast[band] - self.slow[band])
        low, high = VCTRL_RANGE
        for _ in range(60):
            middle = (low + high) / 2
            if self.shape(middle) < share:
                low = middle
            else:
                high = middle
        vctrl = (low + high) / 2
        kv = (self.fast[band] - self.slow[band]) * self.curve.deriv()(vctrl) / (self.high - self.low)
        return band, vctrl, float(kv)
