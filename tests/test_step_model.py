import math

import numpy as np
import pytest

from model.loop import ModelError, integral_gain
from model.step import coupling_at, pump_pull, ring_gain, step_disagreement, step_errors

PS = 1e-12


# INJECT TABLE

def sorted_table(parameters):
    # the fit writes the cases in rising order of step
    cases = sorted(range(6), key=lambda case: parameters[f"inj_step_ps_{case}"])
    steps = [parameters[f"inj_step_ps_{case}"] for case in cases]
    couplings = [parameters[f"inj_sc_{case}"] for case in cases]
    for index, (step, coupling) in enumerate(zip(steps, couplings)):
        parameters[f"inj_step_ps_{index}"] = step
        parameters[f"inj_sc_{index}"] = coupling
    return parameters


def test_coupling_between_cases(parameters):
    table = sorted_table(parameters)
    # cases -20: 0.37, -5: 0.40, 5: 0.39, 20: 0.38
    assert coupling_at(table, -10) == pytest.approx(0.37 + 0.03 * 10 / 15)
    assert coupling_at(table, 10) == pytest.approx(0.39 - 0.01 * 5 / 15)
    assert coupling_at(table, -20) == pytest.approx(0.37)


def test_coupling_outside_table_fails(parameters):
    table = sorted_table(parameters)
    for step in (-25, 21, float("nan")):
        with pytest.raises(ModelError):
            coupling_at(table, step)


def test_unsorted_table_fails(parameters):
    with pytest.raises(ModelError, match="do not rise"):
        coupling_at(parameters, 1)


def test_missing_case_fails(parameters):
    table = sorted_table(parameters)
    del table["inj_sc_3"]
    with pytest.raises(KeyError):
        coupling_at(table, 1)


def test_ring_gain_of_made_up_band(parameters):
    # The curve is drawn straight between 0.2667 and 0.325 V, so its slope at 0.30 V is the
    # quadratic shape's slope at the middle of that piece, times the band's span.
    slow, fast = 0.9 * 6.0 * 0.97 ** 13, 1.1 * 6.0 * 0.97 ** 13
    middle = (0.15 + 0.35 * 2 / 6 + 0.15 + 0.35 * 3 / 6) / 2
    expected = (fast - slow) * (1.2 - 0.4 * (middle - 0.15) / 0.35) / 0.35 * 1e9
    assert ring_gain(parameters, 13, 0.30) == pytest.approx(expected, rel=1e-6)


# STEP RESPONSE

def test_step_decays_by_one_less_coupling():
    errors = step_errors(0.0, 0.0, -10 * PS, 4, 0.4, 0.0)
    assert errors == pytest.approx(-10 * PS * 0.6 ** np.arange(4), rel=1e-9)


def test_steady_drift_is_held():
    # a ring 4 ps fast a cycle rests at -4/S_c with no pump, and a step moves it from there
    rest = -4 * PS / 0.4
    errors = step_errors(rest, rest, 0.0, 5, 0.4, 0.0)
    assert errors == pytest.approx([rest] * 5, rel=1e-9)
    errors = step_errors(rest, rest, 2 * PS, 3, 0.4, 0.0)
    assert errors == pytest.approx(rest + 2 * PS * 0.6 ** np.arange(3), rel=1e-9)


def test_pump_pulls_toward_its_balance():
    # one cycle at e0 from balance: the drift falls by K_i e0, so the next error is (1 - S_c - K_i) e0
    balance = 1 * PS
    errors = step_errors(balance, balance, 5 * PS, 2, 0.4, 0.02, balance)
    assert errors[0] == pytest.approx(balance + 5 * PS)
    assert errors[1] - balance == pytest.approx((0.6 - 0.02) * 5 * PS, rel=1e-9)


def test_pump_gain_from_the_plan():
    # K_i = T16 K_v I_cp T_ref / C, about 0.012 a cycle at 1.5 GHz/V, 30 uA and 4 pF
    assert integral_gain(250e-12, 1.5e9, 30e-6, 4e-12) == pytest.approx(0.01125)


@pytest.mark.parametrize("bad", [dict(coupling=0), dict(coupling=1.2), dict(integral=-0.1), dict(cycles=0),
                                 dict(last=float("nan"))])
def test_bad_model_inputs_fail(bad):
    arguments = dict(before=0.0, last=0.0, step=1 * PS, cycles=3, coupling=0.4, integral=0.01)
    arguments.update(bad)
    with pytest.raises(ModelError):
        step_errors(**arguments)


# AGREEMENT

def test_disagreement_is_the_worst_cycle_in_either_place():
    measured = np.array([-10.0, -6.0, -3.6]) * PS
    for model in (np.array([-10.0, -6.0, -2.6]) * PS, np.array([-9.0, -6.0, -3.6]) * PS):
        assert step_disagreement(model, measured, 10 * PS) == pytest.approx(0.1)
    assert step_disagreement(measured + np.array([0.5, -2.0, 0.0]) * PS, measured, -10 * PS) == pytest.approx(0.2)


@pytest.mark.parametrize("model, measured, step", [
    ([1.0, 2.0], [1.0], 1.0),
    ([], [], 1.0),
    ([1.0, float("nan")], [1.0, 2.0], 1.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
])
def test_garbled_agreement_fails(model, measured, step):
    with pytest.raises(ModelError):
        step_disagreement(model, measured, step)


# PUMP PULL

def test_pull_has_the_error_sign():
    slope = 2.4e6   # V/s, I_cp/C
    errors = np.array([-4.0, -8.0, -10.0]) * PS
    assert pump_pull(errors, -1 * PS, slope) == pytest.approx(2.4e6 * (-22.0 / 3 + 1) * PS)
    assert pump_pull(-errors, 1 * PS, slope) == pytest.approx(-2.4e6 * (-22.0 / 3 + 1) * PS)


@pytest.mark.parametrize("errors, balance, slope", [([], 0.0, 1.0), ([1.0, math.inf], 0.0, 1.0),
                                                    ([1.0], 0.0, -1.0), ([1.0], float("nan"), 1.0)])
def test_bad_pull_inputs_fail(errors, balance, slope):
    with pytest.raises(ModelError):
        pump_pull(errors, balance, slope)
