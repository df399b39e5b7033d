import pytest

from model.controller import Lock
from model.figures import (balance_gain, balance_integral, check_agreement, coupling, locked_bandwidth, supply_jitter,
                           worst_bandwidth)
from model.loop import ModelError, supply_jitter_settled, supply_jitter_tone, tracking_bandwidth


def test_least_coupling_in_either_order(parameters):
    assert coupling(parameters) == pytest.approx(0.37)
    parameters["inj_sc_0"], parameters["inj_sc_5"] = parameters["inj_sc_5"], parameters["inj_sc_0"]
    assert coupling(parameters) == pytest.approx(0.37)


def made_up(reference, gain, icp=3):
    return Lock(reference, {"band": 12, "icp": icp}, True, 6.0, 12, 64, icp, gain, 96)


# PUMP GAIN ABOUT BALANCE

def test_balance_integral_scales_the_controllers_gain(parameters):
    assert balance_gain(parameters) == 1.25
    assert balance_integral(parameters, 0.012) == pytest.approx(0.015)
    parameters["pump_gain_balance"] = 0.8
    assert balance_integral(parameters, 0.012) == pytest.approx(0.0096)


@pytest.mark.parametrize("gain", [None, 0.0, -1.2, float("nan")])
def test_missing_or_bad_pump_gain_fails(parameters, gain):
    if gain is None:
        del parameters["pump_gain_balance"]
    else:
        parameters["pump_gain_balance"] = gain
    with pytest.raises(ModelError, match="pump_gain_balance"):
        balance_integral(parameters, 0.012)
    with pytest.raises(ModelError, match="pump_gain_balance"):
        locked_bandwidth(parameters, made_up(250e6, 0.012))


# TRACKING BANDWIDTH

def test_bandwidth_at_the_controllers_pick(parameters):
    # K_i 0.012 of I_cp/C is 0.015 about balance, about 1.5 MHz at S_c 0.37 and 250 MHz in
    bandwidth = locked_bandwidth(parameters, made_up(250e6, 0.012))
    assert bandwidth == pytest.approx(tracking_bandwidth(0.37, 0.015, 4e-9))
    assert 1.3e6 < bandwidth < 1.8e6
    assert locked_bandwidth(parameters, made_up(200e6, 0.012)) == pytest.approx(bandwidth * 0.8)
    assert locked_bandwidth(parameters, made_up(250e6, 0.024)) > 1.8 * bandwidth
    parameters["pump_gain_balance"] = 1.0
    assert locked_bandwidth(parameters, made_up(250e6, 0.012)) == pytest.approx(tracking_bandwidth(0.37, 0.012, 4e-9))


def test_worst_bandwidth_in_either_order(parameters):
    locks = [made_up(200e6, 0.013), made_up(250e6, 0.016, icp=5), made_up(300e6, 0.010)]
    for order in (locks, locks[::-1]):
        bandwidth, worst = worst_bandwidth(parameters, order)
        assert worst.reference == 250e6 and worst.icp == 5
        assert bandwidth == pytest.approx(tracking_bandwidth(0.37, 0.020, 4e-9))
    with pytest.raises(ModelError):
        worst_bandwidth(parameters, [])
    with pytest.raises(ModelError, match="did not lock"):
        worst_bandwidth(parameters, locks[:2] + [Lock(300e6, {"band": 7, "icp": 7}, False, state=7)])


# SUPPLY JITTER

def test_supply_jitter(parameters):
    jitter = supply_jitter(parameters, 0.012)
    assert jitter["settled"] == pytest.approx(supply_jitter_settled(0.1, 0.37, 1e-3, 0.7, 250e-12))
    assert jitter["tone"] == pytest.approx(supply_jitter_tone(0.1, 0.37, 0.015, 1e-3, 25e6, 0.7, 250e-12))
    assert jitter["transient"] == pytest.approx(jitter["tone"], rel=0.03)
    assert jitter["worst"] == max(jitter["settled"], jitter["transient"]) == jitter["settled"]


@pytest.mark.parametrize("first, second", [(1.0, 1.25), (1.25, 1.0), (2.0, 1.0)])
def test_agreement_beyond_the_bound_fails_in_either_order(first, second):
    with pytest.raises(ModelError):
        check_agreement(first, second)


def test_agreement_within_the_bound():
    assert check_agreement(1.0, 1.15) == pytest.approx(0.15)
    assert check_agreement(1.15, 1.0) == pytest.approx(0.15)
    with pytest.raises(ModelError):
        check_agreement(0.0, 1.0)
