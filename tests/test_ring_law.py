import numpy as np
import pytest

from conftest import band_ends, tune_shape
from model.loop import ModelError
from model.ring import RingLaw


def test_frequency_follows_the_band_and_shape(parameters):
    law = RingLaw(parameters)
    for band in (0, 13, 31):
        slow, fast = band_ends(band)
        assert law.frequency(band, 0.15) == pytest.approx(slow, rel=1e-9)
        assert law.frequency(band, 0.50) == pytest.approx(fast, rel=1e-9)
        assert law.frequency(band, 0.3) == pytest.approx(slow + (fast - slow) * tune_shape(0.3), rel=1e-9)


@pytest.mark.parametrize("target", [3.2, 4.0, 4.8])
def test_operating_point(parameters, target):
    law = RingLaw(parameters)
    band, vctrl, kv = law.operating_point(target)
    slow, fast = band_ends(band)
    assert slow <= target <= fast
    assert law.frequency(band, vctrl) == pytest.approx(target, rel=1e-9)
    share = (vctrl - 0.15) / 0.35
    assert kv == pytest.approx((fast - slow) * (1.2 - 0.4 * share) / 0.35, rel=1e-6)


def test_four_gigahertz_lands_in_the_centring_band(parameters):
    band, vctrl, kv = RingLaw(parameters).operating_point(4.0)
    assert band == parameters["ring_band_4g"]
    assert vctrl == pytest.approx(parameters["ring_vctrl_4g_v"], rel=1e-6)
    assert kv == pytest.approx(parameters["ring_kv_ghz_per_v"], rel=1e-6)


def test_band_nearest_in_period_wins_in_either_order(parameters):
    law = RingLaw(parameters)
    target = 4.0
    reaching = [band for band in range(32) if band_ends(band)[0] <= target <= band_ends(band)[1]]
    assert len(reaching) > 1
    assert law.band_for(target) == 13
    law.slow, law.fast = law.slow[::-1].copy(), law.fast[::-1].copy()
    assert law.band_for(target) == 31 - 13


def test_unreachable_frequency_fails(parameters):
    with pytest.raises(ModelError):
        RingLaw(parameters).operating_point(9.0)


def test_falling_tuning_curve_fails(parameters):
    for point in range(7):
        parameters[f"ring_tune_ghz_{point}"] = 5.0 - 0.1 * point
    with pytest.raises(ModelError):
        RingLaw(parameters)
