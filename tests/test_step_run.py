import numpy as np
import pytest

from gibrax import MeasurementError
from gibrax.step import correction, pump_line, samples, step_size, transistor_verdict

PS = 1e-12
T_REF = 4e-9


# SAMPLES

def test_samples_between_points():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.25, 0.26, 0.24])
    assert samples(time, values, [0.5e-9, 1.5e-9]) == pytest.approx([0.255, 0.25])


@pytest.mark.parametrize("moments", [[-1e-9], [3e-9], [], [float("nan")]])
def test_samples_outside_the_record_fail(moments):
    with pytest.raises(MeasurementError):
        samples([0.0, 1e-9, 2e-9], [0.1, 0.2, 0.3], moments)


# STEP

def reference(step, cycle, count=11):
    edges = 1e-9 + T_REF * np.arange(count)
    edges[cycle:] += step
    return edges


@pytest.mark.parametrize("step", [10 * PS, -10 * PS])
def test_step_keeps_its_sign(step):
    assert step_size(reference(step, 6), 6) == pytest.approx(step, rel=1e-6)


def test_step_in_another_cycle_fails():
    with pytest.raises(MeasurementError, match="more than one cycle"):
        step_size(reference(10 * PS, 5), 6)


def test_step_outside_the_edges_fails():
    with pytest.raises(MeasurementError):
        step_size(reference(10 * PS, 6), 11)
    with pytest.raises(MeasurementError):
        step_size([1e-9, 5e-9, 4e-9, 9e-9], 1)


# CORRECTION

def test_correction_of_a_held_drift():
    # the ring rests at -10 ps; the reference comes 10 ps late and the next cycle takes back 40% of it
    errors = np.array([-10.0, -10.0, -10.0, -20.0, -16.0, -13.6]) * PS
    assert correction(errors, 3, 10 * PS) == pytest.approx(0.4)


def test_correction_beyond_a_trend():
    # before the step the error falls 1 ps a cycle, which the correction does not count
    errors = np.array([0.0, -1.0, -2.0, 8.0, 3.0]) * PS
    assert correction(errors, 3, -10 * PS) == pytest.approx(0.4)


def test_wrong_sign_is_negative():
    errors = np.array([-10.0, -10.0, -10.0, -20.0, -24.0]) * PS
    assert correction(errors, 3, 10 * PS) == pytest.approx(-0.4)


@pytest.mark.parametrize("errors, cycle, step", [
    ([0.0, 0.0, 1.0], 2, 1.0),
    ([0.0, float("nan"), 1.0, 0.5], 2, 1.0),
    ([0.0, 0.0, 1.0, 0.5], 2, 0.0),
    ([0.0, 0.0, 1.0, 0.5], 1, 1.0),
])
def test_garbled_correction_fails(errors, cycle, step):
    with pytest.raises(MeasurementError):
        correction(errors, cycle, step)


# VERDICT

def test_all_hold():
    checks = transistor_verdict([16] * 11, 16, 0.4, -20e-6, -21e-6, 0.9e-3)
    assert checks == {"count": True, "correction": True, "toward": True, "rate": True}


@pytest.mark.parametrize("counts, taken_back, rate, model_rate, offset, failed", [
    ([16] * 5 + [15] + [16] * 5, 0.4, -20e-6, -21e-6, 0.9e-3, "count"),
    ([16] * 5 + [17] + [16] * 5, 0.4, -20e-6, -21e-6, 0.9e-3, "count"),
    ([16] * 11, -0.4, -20e-6, -21e-6, 0.9e-3, "correction"),
    ([16] * 11, 0.4, 20e-6, 21e-6, 0.9e-3, "toward"),
    ([16] * 11, 0.4, -10e-6, -21e-6, 0.9e-3, "rate"),
    ([16] * 11, 0.4, -42e-6, -21e-6, 0.9e-3, "rate"),
])
def test_each_check_fails_alone(counts, taken_back, rate, model_rate, offset, failed):
    checks = transistor_verdict(counts, 16, taken_back, rate, model_rate, offset)
    assert [name for name, held in checks.items() if not held] == [failed]


def test_reversed_pump_fails_two_checks():
    checks = transistor_verdict([16] * 11, 16, 0.4, 20e-6, -21e-6, 0.9e-3)
    assert not checks["toward"] and not checks["rate"]


@pytest.mark.parametrize("counts, taken_back, model_rate, offset", [
    ([], 0.4, -21e-6, 1e-3), ([16], float("nan"), -21e-6, 1e-3), ([16], 0.4, 0.0, 1e-3), ([16], 0.4, -21e-6, 0.0)])
def test_verdict_on_missing_figures_fails(counts, taken_back, model_rate, offset):
    with pytest.raises(MeasurementError):
        transistor_verdict(counts, 16, taken_back, -20e-6, model_rate, offset)


# PUMP LINE

def test_pump_line_through_the_cycles():
    errors = np.array([-1.0, -5.0, -10.0, -20.0]) * PS
    for gain in (2.4e6, -2.4e6):
        slope, balance = pump_line(errors, gain * (errors + 0.7 * PS))
        assert slope == pytest.approx(gain)
        assert balance == pytest.approx(-0.7 * PS)


@pytest.mark.parametrize("errors, changes", [([1.0, 2.0], [1.0, 2.0]), ([1.0, 2.0, 3.0], [1.0, 2.0]),
                                             ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
                                             ([1.0, 2.0, float("nan")], [1.0, 2.0, 3.0]),
                                             ([1.0, 2.0, 3.0], [5.0, 5.0, 5.0])])
def test_pump_line_on_bad_input_fails(errors, changes):
    with pytest.raises(MeasurementError):
        pump_line(errors, changes)
