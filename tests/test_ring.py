import pytest

from conftest import band_ends, tune_shape
from model.loop import ModelError
from model.ring import frequency, model_vctrl


def test_band_ends_and_the_shape_between(parameters):
    for band in (0, 13, 31):
        slow, fast = band_ends(band)
        assert frequency(parameters, band, 0.15) == pytest.approx(slow, rel=1e-12)
        assert frequency(parameters, band, 0.50) == pytest.approx(fast, rel=1e-12)
    # a tuning point of the made-up curve lies on the piecewise-linear law exactly
    slow, fast = band_ends(20)
    assert frequency(parameters, 20, 0.325) == pytest.approx(slow + (fast - slow) * tune_shape(0.325), rel=1e-12)


@pytest.mark.parametrize("band", [12, 13, 14])
def test_vctrl_for_4_ghz(parameters, band):
    vctrl = model_vctrl(parameters, band, 4.0)
    assert 0.15 < vctrl < 0.50
    assert frequency(parameters, band, vctrl) == pytest.approx(4.0, rel=1e-9)


def test_slower_band_needs_more_vctrl(parameters):
    assert model_vctrl(parameters, 14, 4.0) > model_vctrl(parameters, 13, 4.0) > model_vctrl(parameters, 12, 4.0)


@pytest.mark.parametrize("band", [0, 31])
def test_band_out_of_reach_fails(parameters, band):
    with pytest.raises(ModelError, match="does not reach"):
        model_vctrl(parameters, band, 4.0)
