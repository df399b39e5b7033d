import cmath
import math

import numpy as np
import pytest

from model.loop import (ModelError, bandwidth_ratio, integral_gain, ripple_edges, supply_jitter_settled,
                        supply_jitter_tone, supply_jitter_transient, time_constant, tracking_bandwidth,
                        tracking_transfer)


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


# INTEGRAL GAIN

def test_integral_gain_of_the_plan():
    # 16 * (250 ps)^2 * 1.5 GHz/V * 30 uA / 4 pF
    assert integral_gain(250e-12, 1.5e9, 30e-6, 4e-12) == pytest.approx(0.01125, rel=1e-9)
    assert integral_gain(250e-12, 1.5e9, 30e-6, 8e-12) == pytest.approx(0.01125 / 2, rel=1e-9)


@pytest.mark.parametrize("arguments", [(0, 1.5e9, 30e-6, 4e-12), (250e-12, -1.5e9, 30e-6, 4e-12),
                                       (250e-12, 1.5e9, float("nan"), 4e-12), (250e-12, 1.5e9, 30e-6, 0)])
def test_integral_gain_needs_positive_inputs(arguments):
    with pytest.raises(ModelError):
        integral_gain(*arguments)


# TRACKING LOOP

def test_tracking_transfer_passes_frequency_at_dc():
    assert abs(tracking_transfer(1.0, 0.39, 0.012)) == pytest.approx(1.0)


def test_tracking_bandwidth_is_the_3db_point():
    bandwidth = tracking_bandwidth(0.39, 0.012, 4e-9)
    assert bandwidth == pytest.approx(1.307e6, rel=2e-3)

    def gain(frequency):
        return abs(tracking_transfer(cmath.exp(2j * math.pi * frequency * 4e-9), 0.39, 0.012))
    assert gain(bandwidth) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert gain(0.9 * bandwidth) > 1 / math.sqrt(2) > gain(1.1 * bandwidth)


def test_small_integral_gain_tends_to_the_slow_pole():
    # the slow root of (z - 1)^2 + (S + K)(z - 1) + K is near z - 1 = -K/(S + K)
    expected = 1e-4 / (0.39 + 1e-4) / (2 * math.pi * 4e-9)
    assert tracking_bandwidth(0.39, 1e-4, 4e-9) == pytest.approx(expected, rel=0.01)


def test_tracking_bandwidth_follows_gain_and_coupling():
    base = tracking_bandwidth(0.39, 0.012, 4e-9)
    assert tracking_bandwidth(0.39, 0.024, 4e-9) > 1.8 * base
    assert tracking_bandwidth(0.34, 0.012, 4e-9) > base > tracking_bandwidth(0.44, 0.012, 4e-9)
    assert tracking_bandwidth(0.39, 0.012, 5e-9) == pytest.approx(base * 4 / 5, rel=1e-6)


@pytest.mark.parametrize("coupling, integral", [(0.39, 0), (0.39, -0.01), (0, 0.012), (0.39, float("nan"))])
def test_tracking_bandwidth_fails_without_a_loop(coupling, integral):
    with pytest.raises(ModelError):
        tracking_bandwidth(coupling, integral, 4e-9)


# SUPPLY JITTER

def test_settled_supply_jitter_of_the_plan():
    # 16 * 0.6 * (1 mV / 0.665 V) * 250 ps / 0.34
    assert supply_jitter_settled(0.6, 0.34, 1e-3, 0.665, 250e-12) == pytest.approx(10.61e-12, rel=1e-3)
    assert supply_jitter_settled(-0.6, 0.34, 1e-3, 0.665, 250e-12) == pytest.approx(10.61e-12, rel=1e-3)
    assert supply_jitter_settled(0.6, 0.34, 2e-3, 0.665, 250e-12) == pytest.approx(21.22e-12, rel=1e-3)


def test_tone_at_a_tenth_of_the_reference():
    # |1/(z - 0.66)| at 25 MHz and 250 MHz in is 1.65, against 1/S_c = 2.94 when settled
    settled = supply_jitter_settled(0.6, 0.34, 1e-3, 0.665, 250e-12)
    tone = supply_jitter_tone(0.6, 0.34, 0.0, 1e-3, 25e6, 0.665, 250e-12)
    assert tone / settled == pytest.approx(1.649 * 0.34, rel=2e-3)
    assert supply_jitter_tone(0.6, 0.34, 0.0, 1e-3, 1e3, 0.665, 250e-12) == pytest.approx(settled, rel=1e-4)


@pytest.mark.parametrize("integral", [0.0, 0.012])
def test_transient_matches_the_tone(integral):
    tone = supply_jitter_tone(0.6, 0.34, integral, 1e-3, 25e6, 0.665, 250e-12)
    for ks in (0.6, -0.6):
        transient = supply_jitter_transient(ks, 0.34, integral, 1e-3, 25e6, 0.665, 250e-12)
        assert transient == pytest.approx(tone, rel=0.03)


def test_slow_ripple_settles_without_pump_and_is_removed_with_it():
    settled = supply_jitter_settled(0.6, 0.34, 1e-3, 0.665, 250e-12)
    alone = supply_jitter_transient(0.6, 0.34, 0.0, 1e-3, 0.5e6, 0.665, 250e-12, cycles=2000)
    assert alone == pytest.approx(settled, rel=0.02)
    tracked = supply_jitter_transient(0.6, 0.34, 0.012, 1e-3, 0.5e6, 0.665, 250e-12, cycles=4000)
    assert tracked < 0.5 * settled


def test_ripple_edges_move_the_right_way():
    # faster with vdd: the edges come early while the ripple is positive
    errors = ripple_edges(0.6, 0.34, 0.0, 1e-3, 25e6, 0.665, 250e-12, cycles=1)
    assert np.all(errors[1:8] < 0)
    assert np.all(ripple_edges(-0.6, 0.34, 0.0, 1e-3, 25e6, 0.665, 250e-12, cycles=1)[1:8] > 0)


def test_unsettled_transient_fails():
    with pytest.raises(ModelError):
        supply_jitter_transient(0.6, 0.34, 0.012, 1e-3, 25e6, 0.665, 250e-12, cycles=20)
