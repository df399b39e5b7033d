import pytest

from model.controller import SPREAD, TARGET_GAIN
from model.figures import (Tracking, check_agreement, coupling, gain_spread, step_ratio, supply_jitter, tracking,
                           tracking_figures, worst_bandwidth)
from model.loop import ModelError, integral_gain, supply_jitter_settled, tracking_bandwidth


def test_least_coupling_in_either_order(parameters):
    assert coupling(parameters) == pytest.approx(0.37)
    parameters["inj_sc_0"], parameters["inj_sc_5"] = parameters["inj_sc_5"], parameters["inj_sc_0"]
    assert coupling(parameters) == pytest.approx(0.37)


def test_step_ratio(parameters):
    # 0.1125 mV in a 125 ps window at 4 GHz, and a 156 ps window at 3.2 GHz
    step = parameters["pump_step_mv_0"] * 1e-3
    assert step_ratio(parameters, 250e6, 2.0) == pytest.approx(2e9 * step / 4e9)
    assert step_ratio(parameters, 200e6, 2.0) == pytest.approx(2e9 * step * 1.25 / 3.2e9)


def test_tracking_at_sign_off(parameters):
    result = tracking(parameters, 250e6)
    kv = parameters["ring_kv_ghz_per_v"] * 1e9
    current = (parameters["cp_up_ua_2"] + parameters["cp_dn_ua_2"]) / 2 * 1e-6
    assert result.band == 13
    assert result.gains[2] == pytest.approx(integral_gain(250e-12, kv, current, 4e-12))
    assert result.bandwidths[2] == pytest.approx(tracking_bandwidth(0.37, result.gains[2], 4e-9))
    assert TARGET_GAIN / SPREAD <= result.gain <= TARGET_GAIN * SPREAD
    assert result.bandwidths == sorted(result.bandwidths)


def test_tracking_at_every_reference(parameters):
    results = tracking_figures(parameters)
    assert [result.reference for result in results] == [200e6, 250e6, 300e6]
    assert results[0].band > results[1].band > results[2].band
    assert gain_spread(results) <= SPREAD


def made_up(reference, bandwidth):
    return Tracking(reference, 0, 0.3, 2e9, 1e-4, 0, [0.01], [bandwidth])


def test_worst_bandwidth_in_either_order():
    results = [made_up(200e6, 1.1e6), made_up(250e6, 1.7e6), made_up(300e6, 1.3e6)]
    for order in (results, results[::-1]):
        bandwidth, worst = worst_bandwidth(order)
        assert bandwidth == 1.7e6 and worst.reference == 250e6
    with pytest.raises(ModelError):
        worst_bandwidth([])


def test_supply_jitter(parameters):
    jitter = supply_jitter(parameters, 0.012)
    assert jitter["settled"] == pytest.approx(supply_jitter_settled(0.1, 0.37, 1e-3, 0.7, 250e-12))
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
