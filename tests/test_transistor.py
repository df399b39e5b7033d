import re
import resource
from pathlib import Path

import numpy as np
import pytest

from gibrax import transistor
from gibrax.bench import BenchError, Corner
from gibrax.transistor import (REF_EDGE, T_OUT, T_REF, forked, judge_run, local_rest, reference_rises,
                               reference_source, rest_trim, spliced_rises)
from gibrax.waveform import Waveform
from model.figures import pump_current
from model.loop import integral_gain
from model.ring import model_vctrl
from model.step import coupling_at, ring_gain, step_errors

PS = 1e-12


def corners(source):
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", source).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_reference_draws_the_pulse():
    times, levels = corners(reference_source(0.7, 1e-9, 10e-9))
    rises = times[1::4]
    assert rises == pytest.approx(1e-9 + T_REF * np.arange(3), abs=1e-15)
    assert times[2::4] - times[1::4] == pytest.approx([REF_EDGE] * 3, abs=1e-15)
    assert times[3::4] - times[1::4] == pytest.approx([T_REF / 2] * 3, abs=1e-15)
    assert levels[2] == 0.7 and levels[4] == 0.0
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("step", [10 * PS, -10 * PS])
def test_step_moves_every_later_edge(step):
    times, _ = corners(reference_source(0.7, 1e-9, 30e-9, moved_from=4, step=step))
    rises = times[1::4]
    expected = 1e-9 + T_REF * np.arange(rises.size) + np.where(np.arange(rises.size) >= 4, step, 0.0)
    assert rises == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(times) > 0)


def test_rest_trim_moves_the_balance_by_the_table(parameters):
    # 0.49 ps a code: a balance 2 ps above the flip at code 58 needs four codes more delay
    code, rest = rest_trim(parameters, 58, 2.0 * PS, 0.0)
    assert code == 62
    assert rest == pytest.approx(2.0 * PS - 4 * 0.49 * PS)
    code, rest = rest_trim(parameters, 58, -2.0 * PS, 0.0)
    assert code == 54
    assert rest == pytest.approx(-2.0 * PS + 4 * 0.49 * PS)


def test_rest_trim_stops_at_the_end(parameters):
    code, _ = rest_trim(parameters, 120, 10 * PS, 0.0)
    assert code == 127


# PLACEMENT

class Reading:
    def __init__(self, error, step):
        self.error = error
        self.step = step


def test_local_rest_from_two_windows():
    # steps of -3.7 and +3.8 uV at -3.75 and -1.6 ps cross zero at -2.69 ps
    readings = [Reading(-3.75 * PS, -3.7e-6), Reading(-1.6 * PS, 3.8e-6)]
    assert local_rest(readings, 0.0) == pytest.approx(-1.6 * PS - 3.8e-6 * 2.15 * PS / 7.5e-6)
    assert local_rest(readings[::-1], 0.0) == pytest.approx(local_rest(readings, 0.0))


def test_local_rest_falls_back():
    assert local_rest([Reading(-1 * PS, 1e-6)], -2 * PS) == -2 * PS
    assert local_rest([Reading(-1 * PS, 1e-6), Reading(-1.1 * PS, 2e-6)], -2 * PS) == -2 * PS
    assert local_rest([Reading(-1 * PS, 1e-6), Reading(-3 * PS, 2e-6)], -2 * PS) == -2 * PS


# JUDGING THE RUN

def sorted_inject_table(parameters):
    cases = sorted(range(6), key=lambda case: parameters[f"inj_step_ps_{case}"])
    table = [(parameters[f"inj_step_ps_{case}"], parameters[f"inj_sc_{case}"]) for case in cases]
    for index, (step, coupling) in enumerate(table):
        parameters[f"inj_step_ps_{index}"] = step
        parameters[f"inj_sc_{index}"] = coupling
    return parameters


def made_up_run(errors, step_cycle, step, vctrl_rate, clock, vdd=0.7, start=3e-9):
    """Pairs, clk_out, vctrl and supply of a loop run with the given errors, the reference stepped later."""
    time = np.arange(0.0, start + (errors.size + 1.5) * T_REF, PS)
    reference = start + T_REF * np.arange(errors.size + 1) + np.where(np.arange(errors.size + 1) >= step_cycle, step, 0)
    ring = np.concatenate([reference[k] + errors[k] + T_OUT * np.arange(16) for k in range(errors.size)]
                          + [reference[-1] + errors[-1] + T_OUT * np.arange(8)])
    output = ring + 30 * PS

    def pair(rising, period):
        plus = clock(time, rising, rising + period / 2, vdd=vdd)
        return plus, vdd - plus

    columns = {"time": time}
    columns["v(xg.ref_inj)"], columns["v(xg.ref_injb)"] = pair(reference, T_REF)
    columns["v(xg.p3)"], columns["v(xg.n3)"] = pair(ring, T_OUT)
    columns["v(clk_out)"] = clock(time, output, output + T_OUT / 2, vdd=vdd)
    columns["v(vctrl)"] = 0.25 + vctrl_rate * (time - start) / T_REF
    columns["v(vdd)"] = np.full(time.size, vdd)
    columns["i(vdd)"] = np.full(time.size, -0.4e-3)
    return Waveform(columns), reference


def test_judge_run_takes_the_pump_gain_about_balance(parameters, clock):
    parameters = sorted_inject_table(parameters)
    codes = {"band": 13, "trim": 64, "icp": 3}
    slope = pump_current(parameters, 3) / 4e-12
    balance = -1 * PS
    before = np.array([-1.0, -4.0, -7.0, -8.0, -9.0, -10.0]) * PS
    kv = ring_gain(parameters, 13, model_vctrl(parameters, 13, 4.0))
    integral = 1.25 * integral_gain(T_OUT, kv, pump_current(parameters, 3), 4e-12)
    coupling = coupling_at(parameters, -10.0)
    after = step_errors(before[-2], before[-1], -10 * PS, 5, coupling, integral, balance)
    errors = np.concatenate((before, after))

    # vctrl falls exactly as fast as 1.25 times I_cp/C gives for the errors before the step
    model_rate = 1.25 * slope * np.mean(before - balance)
    wave, reference = made_up_run(errors, 6, 10 * PS, model_rate, clock)
    figures = judge_run(wave, 0.7, reference[0], parameters, codes, slope, balance, 0.9e-3)
    assert figures["step_ps"] == pytest.approx(10.0, abs=0.01)
    assert figures["vctrl_rate_model_mv"] == pytest.approx(model_rate * 1e3, rel=1e-3)
    assert figures["vctrl_rate_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["model_ki"] == pytest.approx(integral)
    assert figures["model_error_pct"] < 0.1
    assert figures["locked_transistor"] == 1

    # the same run judged on I_cp/C alone reads 1.25 times the model, a miss
    parameters["pump_gain_balance"] = 1.0
    figures = judge_run(wave, 0.7, reference[0], parameters, codes, slope, balance, 0.9e-3)
    assert figures["vctrl_rate_ratio"] == pytest.approx(1.25, abs=0.01)
    assert figures["model_error_pct"] > 1.0
    assert figures["locked_transistor"] == 0

# SHARED START

def test_spliced_rises_keep_the_shared_edges_before_the_fork():
    shared = reference_rises(1.0e-9, 30e-9)
    own = reference_rises(1.004e-9, 30e-9, moved_from=3, step=10 * PS)
    rises = spliced_rises(shared, own, 4.5e-9)
    assert rises[0] == shared[0]
    assert rises[1:] == own[1:]
    assert rises[3] - rises[2] == pytest.approx(T_REF + 10 * PS, abs=1e-15)


@pytest.mark.parametrize("fork", [5.1e-9, 1.1e-9])
def test_spliced_rises_fail_where_an_edge_crosses_the_fork(fork):
    shared = reference_rises(1.0e-9, 30e-9)
    own = reference_rises(1.2e-9, 30e-9)
    with pytest.raises(BenchError):
        spliced_rises(shared, own, fork)


def test_spliced_rises_fail_where_the_reference_is_high_at_the_fork():
    shared = reference_rises(1.0e-9, 30e-9)
    with pytest.raises(BenchError):
        spliced_rises(shared, shared, 1.0e-9 + T_REF / 4)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def busy():
    total = 0
    for number in range(3_000_000):
        total += number % 7
    return total


def test_forked_hands_back_the_result_and_counts_the_child():
    before = child_cpu()
    assert forked(busy) == busy()
    assert child_cpu() - before > 0.02


def test_forked_raises_what_the_child_raised():
    def fails():
        raise BenchError("window out of reach")
    with pytest.raises(BenchError, match="window out of reach"):
        forked(fails)


# VCTRL SEARCH

def ring(frequency_at):
    """A free_frequency stand-in that records the vctrl of every run."""
    runs = []

    def run(place, codes, vctrl, folder, index, options=()):
        runs.append(vctrl)
        return frequency_at(vctrl), np.array([float(index)])
    return run, runs


def test_search_takes_the_last_secant_step_without_a_run(monkeypatch):
    run, runs = ring(lambda vctrl: 4.0e9 + 4.8e9 * (vctrl - 0.2527) + 20e9 * (vctrl - 0.2527) ** 2)
    monkeypatch.setattr(transistor, "free_frequency", run)
    vctrl, points, edges = transistor.search_vctrl(None, {}, None, 0.2702, 4.67e9, ())
    assert len(runs) == 2 and len(points) == 2
    assert edges[0] == 1.0
    (v1, f1), (v2, f2) = points
    assert vctrl == pytest.approx(v2 + (4.0e9 - f2) * (v2 - v1) / (f2 - f1), abs=1e-12)
    assert abs(vctrl - 0.2527) < abs(v2 - 0.2527) / 10


def test_search_runs_on_while_the_ring_is_far(monkeypatch):
    run, runs = ring(lambda vctrl: 4.0e9 + 4.8e9 * (vctrl - 0.2527))
    monkeypatch.setattr(transistor, "free_frequency", run)
    vctrl, _, _ = transistor.search_vctrl(None, {}, None, 0.2702, 1.6e9, ())
    assert len(runs) == 3 and vctrl == runs[-1] == pytest.approx(0.2527, abs=1e-9)


def test_search_stops_at_a_run_within_tolerance(monkeypatch):
    run, runs = ring(lambda vctrl: 4.0e9 + 4.8e9 * (vctrl - 0.2527))
    monkeypatch.setattr(transistor, "free_frequency", run)
    vctrl, points, _ = transistor.search_vctrl(None, {}, None, 0.2702, 4.8e9, ())
    assert len(runs) == 2 and vctrl == runs[-1] == pytest.approx(0.2527, abs=1e-9)


def test_search_fails_where_the_ring_does_not_follow_vctrl(monkeypatch):
    run, _ = ring(lambda vctrl: 3.5e9)
    monkeypatch.setattr(transistor, "free_frequency", run)
    with pytest.raises(BenchError):
        transistor.search_vctrl(None, {}, None, 0.25, 4.8e9, ())


def test_shared_deck_has_no_control_block():
    place = Corner("tt", Path("nokit_header.spice"), Path("nokit_cells.spice"), Path("."), 0.7)
    start = transistor.Start(place, {"band": 9, "trim": 58, "icp": 3}, 0.25, 1.06e-9, 4.9e-9, 5.2e-9, 0.1e-9, ())
    text = start.deck(49e-9, reference_rises(1.0e-9, 49e-9))
    assert ".control" not in text and "tran " not in text
    assert text.rstrip().endswith(".end")
    times, _ = corners(re.search(r"^vref .*$", text, re.M).group(0))
    assert times[1::4] == pytest.approx(1.0e-9 + T_REF * np.arange(12), abs=1e-15)


def test_shared_and_own_sources_agree_up_to_the_fork_corner():
    fork = 4.5e-9
    shared = [rise for rise in reference_rises(1.0e-9, 30e-9) if rise < fork]
    own = reference_rises(1.003e-9, 30e-9, moved_from=3, step=10 * PS)
    start = transistor.pwl_points(0.7, shared, fork).split()
    carried = transistor.pwl_points(0.7, spliced_rises(shared, own, fork), fork).split()
    assert carried[:len(start)] == start
    assert start[-2:] == [f"{fork:.6e}", "0"]
    times = np.array([float(value) for value in carried[0::2]])
    assert np.all(np.diff(times) > 0)
