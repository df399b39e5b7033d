import numpy as np
import pytest

from gibrax import MeasurementError
from gibrax.waveform import (average_power, count_edges, crossings, differential_crossings, frequency, mean_period,
                             periods, read_wrdata)

PS = 1e-12


# READING

def test_read_columns(cases):
    waveform = read_wrdata(cases / "edges.txt", ["v(xg.p3)", "i(vdd)"])
    assert waveform.names == ["time", "v(xg.p3)", "i(vdd)"]
    assert waveform.time.size == 9
    assert waveform.time[5] == pytest.approx(60 * PS, rel=1e-12)
    assert waveform["v(xg.p3)"][3] == pytest.approx(0.5)
    assert waveform["I(VDD)"][2] == pytest.approx(-3e-3)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column(cases):
    with pytest.raises(MeasurementError, match=r"v\(xg\.n3\)"):
        read_wrdata(cases / "edges.txt", ["v(xg.p3)", "v(xg.n3)"])
    waveform = read_wrdata(cases / "edges.txt")
    with pytest.raises(MeasurementError, match="no column"):
        waveform["v(xg.p1)"]


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty file"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "name the columns"),
    ("split_scale.txt", "appears twice"),
    ("short_row.txt", r":3: 2 fields where the header names 3"),
    ("long_row.txt", r":3: 4 fields where the header names 3"),
    ("blank_row.txt", r":3: 0 fields"),
    ("text_field.txt", r":3: 'volts' is not a number"),
    ("nan_field.txt", r":3: v\(xg\.p3\) is nan"),
    ("inf_field.txt", r":3: i\(vdd\) is -inf"),
    ("time_backwards.txt", r":4: time 1e-11 does not follow 2e-11"),
    ("time_repeated.txt", r":4: time 1e-11 does not follow 1e-11"),
])
def test_bad_file(cases, name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(cases / name)


def test_written_file_reads_back(write_wrdata):
    time = np.linspace(0, 1e-9, 101)
    path = write_wrdata({"time": time, "v(a)": np.sin(time * 1e10)})
    waveform = read_wrdata(path, ["v(a)"])
    assert np.allclose(waveform["v(a)"], np.sin(time * 1e10), rtol=1e-7, atol=1e-12)


# CROSSINGS

def test_hand_made_edges(cases):
    waveform = read_wrdata(cases / "edges.txt")
    signal = waveform["v(xg.p3)"]
    assert crossings(waveform.time, signal, "rise") == pytest.approx([25 * PS], rel=1e-12)
    assert crossings(waveform.time, signal, "fall") == pytest.approx([70 * PS], rel=1e-12)


def test_trapezoid_rising_and_falling(clock):
    # 30% duty cycle, so a rising edge taken for a falling one is off by 70 ps or more
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.3, 1.7, 20000)) * PS
    rising = 100 * PS + 250 * PS * np.arange(40) + rng.uniform(-5, 5, 40) * PS
    falling = rising + 75 * PS
    signal = clock(time, rising, falling)
    assert np.allclose(crossings(time, signal, "rise"), rising, rtol=0, atol=1e-18)
    assert np.allclose(crossings(time, signal, "fall"), falling, rtol=0, atol=1e-18)


def test_sine_crossings():
    frequency_hz, phase = 4e9, 0.7
    rng = np.random.default_rng(11)
    time = (np.arange(501) + rng.uniform(-0.4, 0.4, 501)) * 5 * PS
    signal = 0.35 + 0.35 * np.sin(2 * np.pi * frequency_hz * time + phase)
    cycle = np.arange(1, 11)
    rising = (cycle - phase / (2 * np.pi)) / frequency_hz
    falling = (cycle - 0.5 - phase / (2 * np.pi)) / frequency_hz
    assert np.allclose(crossings(time, signal, "rise"), rising, rtol=0, atol=0.05 * PS)
    assert np.allclose(crossings(time, signal, "fall"), falling, rtol=0, atol=0.05 * PS)


def test_other_level(clock):
    time = np.arange(0, 1000) * PS
    signal = clock(time, [300 * PS], [700 * PS], edge=100 * PS)
    # 0.7 V at 100 ps edges: 0.2 V is reached 100 * (0.2 / 0.7 - 0.5) ps from the mid point
    expected = 300 * PS + 100 * PS * (0.2 / 0.7 - 0.5)
    assert crossings(time, signal, level=0.2) == pytest.approx([expected], rel=1e-12)


def test_sample_on_level_counts_once():
    time = np.arange(8) * PS
    signal = np.array([0, 0.35, 0.35, 0.7, 0.7, 0.35, 0.35, 0])
    assert crossings(time, signal, "rise") == pytest.approx([1 * PS])
    assert crossings(time, signal, "fall") == pytest.approx([5 * PS])


def test_ripple_inside_band_is_one_edge():
    time = np.arange(9) * PS
    signal = np.array([0, 0.34, 0.36, 0.34, 0.36, 0.345, 0.355, 0.7, 0.7])
    assert crossings(time, signal, "rise", hysteresis=0.02) == pytest.approx([5.5 * PS])
    assert crossings(time, signal, "rise", hysteresis=0).size == 3
    assert crossings(time, signal, "fall", hysteresis=0.02).size == 0


def test_glitch_below_band():
    time = np.arange(7) * PS
    signal = np.array([0, 0, 0.36, 0.36, 0, 0, 0])
    assert crossings(time, signal, "rise").size == 0
    assert crossings(time, signal, "fall").size == 0
    assert crossings(time, signal, "rise", hysteresis=0) == pytest.approx([(1 + 0.35 / 0.36) * PS])


def test_edge_needs_signal_on_other_side_first():
    time = np.arange(6) * PS
    starts_mid = np.array([0.35, 0.35, 0.7, 0.7, 0, 0])
    assert crossings(time, starts_mid, "rise").size == 0
    assert crossings(time, starts_mid, "fall") == pytest.approx([3.5 * PS])
    starts_high = np.array([0.7, 0.7, 0, 0, 0.7, 0.7])
    assert crossings(time, starts_high, "rise") == pytest.approx([3.5 * PS])
    assert crossings(time, starts_high, "fall") == pytest.approx([1.5 * PS])


def test_crossing_arguments():
    time = np.arange(4) * PS
    signal = np.array([0, 0.7, 0, 0.7])
    with pytest.raises(ValueError):
        crossings(time, signal, "both")
    with pytest.raises(ValueError):
        crossings(time, signal, hysteresis=-0.01)
    with pytest.raises(MeasurementError):
        crossings(time[:3], signal)
    with pytest.raises(MeasurementError):
        crossings(time[::-1], signal)
    with pytest.raises(MeasurementError):
        crossings(time, np.array([0, np.nan, 0, 0.7]))


def test_differential_pair_crossing():
    # p rises from 0 at 10 ps in 40 ps, n falls from vdd at 0 ps in 20 ps: they meet where
    # 0.7 (t - 10) / 40 = 0.7 - 0.7 t / 20, at t = 50 / 3 ps, before p's own mid-supply at 30 ps
    time = np.linspace(0, 100 * PS, 1001)
    p = np.clip(0.7 * (time - 10 * PS) / (40 * PS), 0, 0.7)
    n = np.clip(0.7 - 0.7 * time / (20 * PS), 0, 0.7)
    assert differential_crossings(time, p, n) == pytest.approx([50 / 3 * PS], abs=0.01 * PS)
    assert differential_crossings(time, p, n, "fall").size == 0
    assert differential_crossings(time, n, p, "fall") == pytest.approx([50 / 3 * PS], abs=0.01 * PS)
    assert differential_crossings(time, n, p).size == 0


def test_differential_pair_unequal_halves():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="equal length"):
        differential_crossings(time, np.zeros(11), np.zeros(10))
    with pytest.raises(MeasurementError, match="NaN"):
        differential_crossings(time, np.full(11, np.nan), np.zeros(11))


# PERIODS

def test_mean_period_and_frequency():
    jitter = np.tile([2, -2], 20) * PS
    edges = 250 * PS * np.arange(40) + jitter
    assert mean_period(edges) == pytest.approx((39 * 250 - 4) * PS / 39, rel=1e-12)
    assert frequency(edges[:-1]) == pytest.approx(4e9, rel=1e-12)
    assert periods(edges)[:2] == pytest.approx([246 * PS, 254 * PS], rel=1e-9)


def test_mean_period_over_span():
    slow = 250 * PS * np.arange(9)
    fast = slow[-1] + 200 * PS * np.arange(1, 11)
    edges = np.concatenate([slow, fast])
    assert mean_period(edges, stop=slow[-1]) == pytest.approx(250 * PS, rel=1e-12)
    assert mean_period(edges, start=slow[-1]) == pytest.approx(200 * PS, rel=1e-12)
    assert frequency(edges, start=slow[-1]) == pytest.approx(5e9, rel=1e-12)


def test_period_of_sampled_sine():
    time = np.arange(0, 20e-9, 5 * PS)
    signal = 0.35 + 0.3 * np.sin(2 * np.pi * 4.1e9 * time)
    assert frequency(crossings(time, signal)) == pytest.approx(4.1e9, rel=1e-5)
    assert frequency(crossings(time, signal, "fall")) == pytest.approx(4.1e9, rel=1e-5)


def test_too_few_edges():
    with pytest.raises(MeasurementError, match="two at least"):
        mean_period([1e-9])
    with pytest.raises(MeasurementError, match="two at least"):
        mean_period([1e-9, 2e-9, 3e-9], start=2.5e-9)
    with pytest.raises(MeasurementError, match="do not increase"):
        mean_period([2e-9, 1e-9])


# COUNTING

def test_count_per_reference_cycle():
    reference = 4e-9 * np.arange(4)
    output = np.concatenate([
        reference[0] + 0.25e-9 * np.arange(16),
        reference[1] + 4e-9 / 15 * np.arange(15),
        reference[2] + 4e-9 / 17 * np.arange(17),
        [reference[3] + 0.1e-9],
    ])
    assert count_edges(reference, output).tolist() == [16, 15, 17]


def test_count_edge_on_reference_edge_goes_to_new_cycle():
    reference = np.array([0, 1e-9, 2e-9])
    output = np.array([0.5e-9, 1e-9, 1.5e-9, 1.7e-9])
    assert count_edges(reference, output).tolist() == [1, 3]


def test_count_pulse_train(clock):
    time = np.arange(0, 12.5e-9, 2 * PS)
    rising = 0.2e-9 + 0.5e-9 * np.arange(24)
    rising = np.delete(rising, 10)
    signal = clock(time, rising, rising + 0.25e-9)
    reference = np.array([0, 4e-9, 8e-9, 12e-9])
    assert count_edges(reference, crossings(time, signal)).tolist() == [8, 7, 8]


# POWER

def test_power_of_hand_made_file(cases):
    waveform = read_wrdata(cases / "edges.txt")
    power = average_power(waveform.time, 0.7, waveform["i(vdd)"])
    assert power == pytest.approx(0.7 * 1.4e-3, rel=1e-12)


def test_power_sign():
    time = np.linspace(0, 1e-9, 11)
    assert average_power(time, 0.7, np.full(11, -2e-3)) == pytest.approx(1.4e-3)
    assert average_power(time, 0.7, np.full(11, 2e-3)) == pytest.approx(-1.4e-3)


def test_power_on_uneven_steps():
    # dense samples where the current is large, as ngspice steps around edges
    time = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.001e-9, 2e-9, 3)])
    current = np.where(time <= 1e-9, -3e-3, -1e-3)
    expected = 0.7 * (3e-3 * 1.0 + 2e-3 * 0.001 + 1e-3 * 0.999) / 2.0
    assert average_power(time, 0.7, current) == pytest.approx(expected, rel=1e-9)


def test_power_over_span():
    time = np.sort(np.random.default_rng(3).uniform(0, 8e-9, 4000))
    time = np.concatenate([[0], time, [8e-9]])
    voltage = 0.7 + 0.01 * np.sin(2 * np.pi * 1e9 * time)
    current = -1e-3 * (1 + np.sin(2 * np.pi * 1e9 * time))
    power = average_power(time, voltage, current, start=2e-9, stop=6e-9)
    assert power == pytest.approx(0.7e-3 + 0.5 * 0.01e-3, rel=1e-4)
    with pytest.raises(MeasurementError, match="not inside"):
        average_power(time, voltage, current, start=6e-9, stop=9e-9)
    with pytest.raises(MeasurementError, match="not inside"):
        average_power(time, voltage, current, start=6e-9, stop=2e-9)
