import pytest

from model.controller import SPREAD, TARGET_GAIN, gain_from_step, icp_rule
from model.loop import ModelError


def test_gain_from_one_step():
    # K_i is 2 * 16 times the step's relative frequency change, times the code's eighths
    assert gain_from_step(1e-4, 0) == pytest.approx(0.0032)
    assert gain_from_step(1e-4, 3) == pytest.approx(0.0128)
    assert gain_from_step(2e-4, 3) == pytest.approx(0.0256)


@pytest.mark.parametrize("gain_at_code_0, code", [(0.003, 3), (0.012, 0), (0.006, 1), (0.0004, 7), (0.05, 0)])
def test_pick(gain_at_code_0, code):
    assert icp_rule(gain_at_code_0 / 32) == code


def test_pick_holds_the_spread_where_the_codes_reach():
    for gain_at_code_0 in [0.0015 * 1.05 ** step for step in range(50)]:
        if gain_at_code_0 > TARGET_GAIN * SPREAD:
            break
        picked = gain_from_step(gain_at_code_0 / 32, icp_rule(gain_at_code_0 / 32))
        assert TARGET_GAIN / SPREAD <= picked <= TARGET_GAIN * SPREAD


@pytest.mark.parametrize("step", [0, -1e-4, float("nan"), None])
def test_no_step_fails(step):
    with pytest.raises(ModelError):
        icp_rule(step)


def test_code_out_of_range_fails():
    with pytest.raises(ModelError):
        gain_from_step(1e-4, 8)
