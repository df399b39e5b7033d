import re
import subprocess
import sys

import numpy as np
import pytest

from gibrax import MeasurementError
from gibrax.lock import cycle_periods, lock_verdict, phase_errors

PS = 1e-12
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


# PHASE ERROR

def test_ring_late_is_positive():
    reference = np.array([1e-9, 5e-9])
    ring = np.concatenate([1e-9 + 3 * PS + 250 * PS * np.arange(-2, 3), 5e-9 - 3 * PS + 250 * PS * np.arange(-2, 3)])
    assert phase_errors(reference, ring) == pytest.approx([3 * PS, -3 * PS], rel=1e-6)


def test_nearest_ring_edge_is_taken():
    reference = np.array([1e-9, 2e-9])
    for before, after, expected in [(100, 20, 20), (20, 100, -20)]:
        ring = np.array([1e-9 - before * PS, 1e-9 + after * PS, 2e-9 - before * PS, 2e-9 + after * PS])
        assert phase_errors(reference, ring, period=250 * PS) == pytest.approx([expected * PS] * 2, rel=1e-6)


def test_no_ring_edge_within_half_period():
    reference = np.array([1e-9, 2e-9])
    ring = np.array([1e-9 + 10 * PS, 2e-9 - 130 * PS, 2e-9 + 130 * PS])
    errors = phase_errors(reference, ring, period=250 * PS)
    assert errors[0] == pytest.approx(10 * PS)
    assert np.isnan(errors[1])


def test_ring_period_per_cycle():
    reference = 4e-9 * np.arange(5)
    for step in (0.5 * PS, -0.5 * PS):
        ring = np.concatenate([reference[k] + 10 * PS + (250 * PS + k * step) * np.arange(16) for k in range(4)])
        expected = 250 * PS + step * np.arange(4)
        assert cycle_periods(reference, ring) == pytest.approx(expected, rel=1e-9)
        result = lock_verdict(reference, ring, ring, cycles=4)
        assert result.period_drift == pytest.approx(step, rel=1e-6)
        assert result.ring_period == pytest.approx(250 * PS + 1.5 * step, rel=1e-9)


# VERDICT

def test_locked(loop):
    result = lock_verdict(*loop([0.5 * PS] * 12))
    assert result.locked
    assert result.cycles_checked == 8
    assert result.final_error == pytest.approx(0.5 * PS)
    assert result.missing_edges == 0
    assert result.ring_period == pytest.approx(250 * PS)
    assert result.period_drift == pytest.approx(0, abs=1e-18)
    assert result.counts.tolist() == [16] * 12


def test_settling_time(loop):
    errors = np.array([20, 12, 7, 4, 2.5, 1.5, 1, 0.8, 0.5, 0.4, 0.3, 0.2, 0.1, 0.1]) * PS
    reference, output, ring = loop(errors)
    result = lock_verdict(reference, output, ring)
    assert result.locked
    assert result.settle_time == pytest.approx(reference[5])


def test_settling_waits_for_last_excursion(loop):
    errors = np.array([20, 1, 1, 3, 1, 1, -1, 1, 1, 1, 1, 1]) * PS
    reference, output, ring = loop(errors)
    result = lock_verdict(reference, output, ring, cycles=4)
    assert result.settle_time == pytest.approx(reference[4])


@pytest.mark.parametrize("error", [2.5 * PS, -2.5 * PS])
def test_error_in_last_cycle_fails(loop, error):
    errors = np.full(12, 0.5 * PS)
    errors[-1] = error
    result = lock_verdict(*loop(errors))
    assert not result.locked
    assert result.settle_time is None
    assert result.final_error == pytest.approx(error)
    assert result.worst_error == pytest.approx(2.5 * PS)
    assert result.worst_cycle == 11


@pytest.mark.parametrize("count", [15, 17])
@pytest.mark.parametrize("cycle", [4, 8, 11])
def test_wrong_count_in_last_cycles_fails(loop, count, cycle):
    counts = np.full(12, 16)
    counts[cycle] = count
    result = lock_verdict(*loop(np.zeros(12), counts))
    assert not result.locked
    assert result.counts[cycle] == count


def test_wrong_count_before_last_cycles_passes(loop):
    counts = np.full(12, 16)
    counts[3] = 17
    result = lock_verdict(*loop(np.zeros(12), counts))
    assert result.locked


def test_missing_ring_edge_fails(loop):
    reference, output, ring = loop(np.full(12, 0.5 * PS))
    ring = ring[np.abs(ring - reference[9] - 0.5 * PS) > 1 * PS]
    result = lock_verdict(reference, output, ring)
    assert not result.locked
    assert result.missing_edges == 1
    assert np.isnan(result.errors[9])
    assert result.worst_cycle == 9
    assert result.worst_error == np.inf
    assert result.settle_time == pytest.approx(reference[10])


@pytest.mark.parametrize("first, second", [(1.5 * PS, -1.8 * PS), (-1.8 * PS, 1.5 * PS)])
def test_worst_error_in_either_order(loop, first, second):
    errors = np.full(12, 0.2 * PS)
    errors[5], errors[9] = first, second
    result = lock_verdict(*loop(errors))
    assert result.locked
    assert result.worst_error == pytest.approx(1.8 * PS)
    assert result.worst_cycle == (5 if first < 0 else 9)


def test_worst_error_ignores_earlier_cycles(loop):
    errors = np.full(12, 0.2 * PS)
    errors[3], errors[10] = -1.9 * PS, 1.1 * PS
    result = lock_verdict(*loop(errors))
    assert result.worst_error == pytest.approx(1.1 * PS)
    assert result.worst_cycle == 10


def test_short_run_is_not_locked(loop):
    result = lock_verdict(*loop(np.zeros(6)))
    assert not result.locked
    assert result.cycles_checked == 6


def test_no_complete_cycle():
    with pytest.raises(MeasurementError, match="no complete reference cycle"):
        lock_verdict([1e-9], [1.1e-9, 1.3e-9], [1e-9, 1.25e-9])


def test_figures_leave_out_what_was_not_measured(loop):
    errors = np.full(12, 0.5 * PS)
    errors[-1] = 3 * PS
    reference, output, ring = loop(errors)
    ring = ring[np.abs(ring - reference[11] - 3 * PS) > 1 * PS]
    figures = lock_verdict(reference, output, ring).figures()
    assert figures["locked"] == 0
    assert figures["missing_edges"] == 1
    assert figures["worst_cycle"] == 11
    assert not {"settle_ns", "final_error_ps", "worst_error_ps"} & set(figures)


# COMMAND LINE

def waveform_of(loop, clock, errors, counts=None):
    reference, output, ring = loop(errors, counts)
    time = np.arange(0, reference[-1] + 0.5e-9, 2 * PS)
    return {
        "time": time,
        "v(xg.ref_inj)": clock(time, reference, reference + 2e-9),
        "v(xg.p3)": clock(time, ring, ring + 125 * PS, edge=15 * PS),
        "v(clk_out)": clock(time, output, output + 100 * PS, edge=15 * PS),
    }


def run_lock(root, path, *options):
    command = [sys.executable, "-m", "gibrax.lock", str(path),
               "--ref", "v(xg.ref_inj)", "--ring", "v(xg.p3)", "--out", "v(clk_out)", *options]
    return subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return figures


def test_command_line_locked(root, loop, clock, write_wrdata):
    errors = np.array([20, 9, 4, 1.5, 1, 0.8, 0.6, 0.5, 0.4, 0.3, 0.3, 0.3]) * PS
    path = write_wrdata(waveform_of(loop, clock, errors))
    run = run_lock(root, path)
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert figures["locked"] == 1
    assert figures["settle_ns"] == pytest.approx(1 + 3 * 4, rel=1e-6)
    assert figures["final_error_ps"] == pytest.approx(0.3, abs=1e-3)
    assert figures["worst_error_ps"] == pytest.approx(1.0, abs=1e-3)
    assert figures["cycles_checked"] == 8
    assert figures["ring_period_ps"] == pytest.approx(250, abs=1e-3)


def test_command_line_wrong_count(root, loop, clock, write_wrdata):
    counts = np.full(12, 16)
    counts[10] = 17
    path = write_wrdata(waveform_of(loop, clock, np.full(12, 0.3 * PS), counts))
    run = run_lock(root, path)
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["locked"] == 0


def test_command_line_bad_input(root, cases, tmp_path):
    for path in (tmp_path / "absent.txt", cases / "edges.txt", cases / "text_field.txt"):
        run = run_lock(root, path)
        assert run.returncode == 1
        assert "=" not in run.stdout
        assert run.stderr.startswith("gibrax.lock: ")
