import math

import pytest

from model.loop import ModelError, bandwidth_ratio, time_constant


# BANDWIDTH

def test_plan_window_edges():
    # exact discrete-time 3 dB points of the plan's S_c window and of the rejected 0.46
    assert bandwidth_ratio(0.46) == pytest.approx(0.1013, abs=1e-4)
    assert bandwidth_ratio(0.39) == pytest.approx(1 / 12.5, rel=0.02)
    assert bandwidth_ratio(0.34) == pytest.approx(1 / 14.9, rel=0.02)
    assert bandwidth_ratio(0.44) == pytest.approx(1 / 10.5, rel=0.02)


def test_small_coupling_tends_to_continuous_time():
    coupling = 1e-3
    assert bandwidth_ratio(coupling) == pytest.approx(-math.log(1 - coupling) / (2 * math.pi), rel=1e-3)


def test_bandwidth_rises_with_coupling():
    ratios = [bandwidth_ratio(s) for s in (0.2, 0.3, 0.4, 0.5)]
    assert ratios == sorted(ratios)
    assert bandwidth_ratio(0.4) > 1.2 * bandwidth_ratio(0.3)


@pytest.mark.parametrize("coupling", [0, 1, -0.1, 1.5, float("nan"), "0.4", None])
def test_coupling_outside_range_fails(coupling):
    with pytest.raises(ModelError):
        bandwidth_ratio(coupling)


# TIME CONSTANT

def test_time_constant():
    assert time_constant(0.39, 4e-9) == pytest.approx(8.097e-9, rel=1e-3)
    assert time_constant(0.5, 4e-9) == pytest.approx(4e-9 / math.log(2), rel=1e-9)
    with pytest.raises(ModelError):
        time_constant(0.39, 0)
