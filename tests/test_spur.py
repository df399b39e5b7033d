import re
import subprocess
import sys

import numpy as np
import pytest

from gibrax import MeasurementError
from gibrax.spur import measure_spur, measure_spur_waveform, spurs_dbc, time_deviations
from gibrax.waveform import Waveform

PS = 1e-12
F_OUT = 4e9
T_OUT = 1 / F_OUT
T_REF = 16 * T_OUT
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


def edges(cycles, deviation=lambda t: 0 * t, offset=40 * PS, drift=0.0, start=1e-9):
    """Reference edges, and output edges whose time deviation follows a function of time."""
    reference = start + T_REF * np.arange(cycles + 1)
    ideal = start + offset + T_OUT * (1 + drift) * np.arange(16 * cycles + 16)
    return reference, ideal + deviation(ideal)


def tone(multiple, amplitude, phase=0.0):
    return lambda t: amplitude * np.sin(2 * np.pi * multiple / T_REF * t + phase)


def expected_dbc(amplitude):
    return 20 * np.log10(np.pi * F_OUT * amplitude)


# KNOWN ANSWERS

@pytest.mark.parametrize("multiple", [1, 2, 3, 7])
def test_sinusoidal_deviation(multiple):
    reference, output = edges(8, tone(multiple, 1 * PS, phase=0.4))
    rising = measure_spur(reference, output).rising
    assert rising.output_frequency == pytest.approx(F_OUT, rel=1e-9)
    assert rising.spurs[multiple - 1] == pytest.approx(expected_dbc(1 * PS), abs=0.05)
    assert rising.largest == (pytest.approx(-38.02, abs=0.05), multiple)
    others = np.delete(rising.spurs, multiple - 1)
    assert np.all(others < expected_dbc(1 * PS) - 60)


def test_half_output_rate():
    reference, output = edges(4, lambda t: 0.5 * PS * np.cos(np.pi * F_OUT * (t - 1e-9 - 40 * PS)))
    spurs = measure_spur(reference, output).rising.spurs
    assert spurs.size == 8
    assert spurs[7] == pytest.approx(expected_dbc(0.5 * PS), abs=0.05)


def test_pattern_at_twice_reference_rate():
    """The cycle before each of two edges per reference period is short and the next three are long."""
    period_errors = np.array([0.93, 0.93, 0.94, 0, 0, 0, 0, -2.8]) * PS
    pattern = np.tile(np.cumsum(period_errors), 2)
    reference, output = edges(6)
    rising = measure_spur(reference, output + np.tile(pattern, 7)).rising
    value, multiple = rising.largest
    assert multiple == 2
    assert np.all(rising.spurs[0::2] < value - 200)
    index = np.arange(16)
    sine, cosine = (2 / 16 * np.sum(pattern * wave(2 * np.pi * 2 * index / 16)) for wave in (np.sin, np.cos))
    assert value == pytest.approx(expected_dbc(np.hypot(sine, cosine)), abs=0.01)
    assert value == pytest.approx(-36.5, abs=1)


def test_deviation_of_each_edge():
    pattern = np.zeros(16)
    pattern[15] = -2 * PS
    pattern[:3] = 1 * PS
    reference, output = edges(5, drift=2e-4)
    output = output + np.tile(pattern, 6)
    deviations, period = time_deviations(reference, output)
    assert period == pytest.approx(T_OUT * (1 + 2e-4), rel=1e-9)
    assert deviations.shape == (5, 16)
    assert deviations == pytest.approx(np.tile(pattern - pattern.mean(), (5, 1)), abs=1e-16)


@pytest.mark.parametrize("amplitudes", [(2, 1), (1, 2)])
def test_largest_in_either_order(amplitudes):
    first, second = amplitudes
    reference, output = edges(4, lambda t: tone(2, first * PS)(t) + tone(5, second * PS)(t))
    value, multiple = measure_spur(reference, output).rising.largest
    assert multiple == (2 if first > second else 5)
    assert value == pytest.approx(expected_dbc(2 * PS), abs=0.05)


@pytest.mark.parametrize("worse", ["rising", "falling"])
def test_largest_over_edge_senses(worse):
    reference, rising = edges(4, tone(3, 2 * PS if worse == "rising" else 0.5 * PS))
    _, falling = edges(4, tone(4, 2 * PS if worse == "falling" else 0.5 * PS), offset=40 * PS + T_OUT / 2)
    value, multiple, sense = measure_spur(reference, rising, falling).largest
    assert sense == worse
    assert multiple == (3 if worse == "rising" else 4)
    assert value == pytest.approx(expected_dbc(2 * PS), abs=0.05)


def test_spur_formula_direct():
    pattern = 1 * PS * np.sin(2 * np.pi * np.arange(16) / 16)
    assert spurs_dbc(pattern, F_OUT)[0] == pytest.approx(expected_dbc(1 * PS), abs=1e-9)


# BAD INPUT

def test_one_cycle_is_too_short():
    reference, output = edges(1)
    with pytest.raises(MeasurementError, match="reference edge"):
        measure_spur(reference, output)


def test_no_edges():
    with pytest.raises(MeasurementError):
        measure_spur(np.array([]), np.array([]))


def test_missing_output_edge():
    reference, output = edges(4)
    with pytest.raises(MeasurementError, match="holds 15 edges"):
        measure_spur(reference, np.delete(output, 20))


def test_extra_output_edge():
    reference, output = edges(4)
    with pytest.raises(MeasurementError, match="holds 17 edges"):
        measure_spur(reference, np.sort(np.append(output, output[20] + T_OUT / 2)))


def test_swapped_edges():
    reference, output = edges(4, tone(2, 1 * PS))
    output[[10, 11]] = output[[11, 10]]
    with pytest.raises(MeasurementError, match="do not increase"):
        measure_spur(reference, output)


def test_nan_edge():
    reference, output = edges(4)
    output[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure_spur(reference, output)


def test_garbled_falling_edges():
    reference, rising = edges(4)
    with pytest.raises(MeasurementError, match="falling"):
        measure_spur(reference, rising, rising[::2] + T_OUT / 2)


# WAVEFORMS AND COMMAND LINE

def waveform_columns(trapezoid, reference, rising):
    time = np.arange(0, reference[-1] + 0.3e-9, 1 * PS)
    return {"time": time, "v(ref)": trapezoid(time, reference, reference + T_REF / 2),
            "v(out)": trapezoid(time, rising, rising + T_OUT / 2)}


def test_waveform_last_cycles(clock):
    columns = waveform_columns(clock, *edges(6, tone(2, 1 * PS)))
    result = measure_spur_waveform(Waveform(columns), "v(ref)", "v(out)", cycles=4)
    assert result.rising.deviations.shape == (4, 16)
    assert result.largest[:2] == (pytest.approx(expected_dbc(1 * PS), abs=0.05), 2)


def test_waveform_too_few_cycles(clock):
    columns = waveform_columns(clock, *edges(3))
    with pytest.raises(MeasurementError, match="are needed"):
        measure_spur_waveform(Waveform(columns), "v(ref)", "v(out)", cycles=5)


def test_command_line(write_wrdata, root, clock):
    path = write_wrdata(waveform_columns(clock, *edges(6, tone(3, 1 * PS))))
    run = subprocess.run([sys.executable, "-m", "gibrax.spur", str(path), "--ref", "v(ref)", "--out", "v(out)"],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(FIGURE.match(line).groups() for line in run.stdout.splitlines() if FIGURE.match(line))
    assert float(figures["spur_multiple"]) == 3
    assert float(figures["spur_dbc"]) == pytest.approx(expected_dbc(1 * PS), abs=0.05)


def test_command_line_missing_column(write_wrdata, root, clock):
    path = write_wrdata(waveform_columns(clock, *edges(6)))
    run = subprocess.run([sys.executable, "-m", "gibrax.spur", str(path), "--ref", "v(ref)", "--out", "v(clk)"],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 1
    assert "no column" in run.stderr
