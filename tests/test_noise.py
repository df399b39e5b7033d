import math

import numpy as np
import pytest

from model.loop import bandwidth_ratio, injection_filter, tracking_bandwidth, tracking_transfer, unit_circle
from model.noise import SOURCES, noise_transfers, output_spectrum

PERIOD = 250e-12
REFERENCE_PERIOD = 16 * PERIOD
FREQUENCIES = np.geomspace(1e4, 124e6, 400)


def transfers(frequency=FREQUENCIES, coupling=0.39, integral=0.012, ks=0.1, supply=0.7):
    return noise_transfers(frequency, PERIOD, coupling, integral, ks, supply)


def test_every_source_has_a_transfer():
    assert set(transfers()) == set(SOURCES)


def test_ring_and_reference_are_complementary():
    result = transfers()
    assert np.allclose(result["ring"] + result["reference"], 1, atol=1e-12)


def test_reference_low_pass_and_ring_high_pass():
    result = transfers()
    assert abs(result["reference"][0]) == pytest.approx(1, abs=1e-4)
    assert abs(result["ring"][0]) < 1e-4
    ring = np.abs(result["ring"])
    assert ring[-1] > 0.9 and ring[len(ring) // 2] > 100 * ring[0]


def test_without_pump_the_reference_sees_the_injection_filter():
    result = transfers(integral=0.0)
    z = unit_circle(FREQUENCIES, REFERENCE_PERIOD)
    assert np.allclose(result["reference"], injection_filter(z, 0.39), rtol=1e-12)
    corner = bandwidth_ratio(0.39) / REFERENCE_PERIOD
    at_corner = transfers(frequency=corner, integral=0.0)["reference"]
    assert abs(at_corner) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_pump_enters_through_the_tracking_loop():
    result = transfers()
    z = unit_circle(FREQUENCIES, REFERENCE_PERIOD)
    assert np.allclose(result["pump"], -tracking_transfer(z, 0.39, 0.012), rtol=1e-12)
    corner = tracking_bandwidth(0.39, 0.012, REFERENCE_PERIOD)
    assert abs(transfers(frequency=corner)["pump"]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert abs(result["pump"][0]) == pytest.approx(1, abs=1e-4)


def test_supply_settles_to_the_closed_form_without_pump():
    # a slow step of +1 mV moves a ring that is faster with vdd early by 16 K_s (dv/V) T16 / S_c
    low = transfers(frequency=1.0, integral=0.0)["supply"]
    assert low.real == pytest.approx(-16 * 0.1 * PERIOD / 0.7 / 0.39, rel=1e-6)
    assert transfers(frequency=1.0, integral=0.0, ks=-0.1)["supply"].real > 0
    assert abs(transfers(frequency=1.0)["supply"]) < 1e-3 * abs(low)


def test_output_spectrum_scales_each_source():
    spectrum = output_spectrum(FREQUENCIES, {"ring": np.full(FREQUENCIES.size, 2.0)}, PERIOD, 0.39, 0.012, 0.1, 0.7)
    assert set(spectrum) == {"ring"}
    assert np.allclose(spectrum["ring"], 2 * np.abs(transfers()["ring"]) ** 2)
    with pytest.raises(KeyError):
        output_spectrum(FREQUENCIES, {"divider": np.ones(FREQUENCIES.size)}, PERIOD, 0.39, 0.012, 0.1, 0.7)
