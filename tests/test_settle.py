import numpy as np
import pytest

from gibrax import settle
from gibrax.waveform import MeasurementError, Waveform

PS = 1e-12
T_OUT = 250 * PS
T_REF = 16 * T_OUT


# FREE-RUNNING PERIOD

def test_free_period_spans_the_edges_between_two_moments():
    early = 1e-9 + 251 * PS * np.arange(20)
    late = early[-1] + 249 * PS * np.arange(1, 21)
    edges = np.concatenate([early, late])
    assert settle.free_period(edges, early[-1] - 1 * PS, late[-1] + 1 * PS, 8) == pytest.approx(249 * PS, abs=1e-3 * PS)
    assert settle.free_period(edges, 0, early[-1] + 1 * PS, 8) == pytest.approx(251 * PS, abs=1e-3 * PS)
    assert settle.free_period(edges, 0, 1, 8) == pytest.approx((19 * 251 + 20 * 249) / 39 * PS, abs=1e-3 * PS)


def test_free_period_needs_its_least_number_of_edges():
    edges = 1e-9 + T_OUT * np.arange(20)
    with pytest.raises(MeasurementError, match="15 ring edges"):
        settle.free_period(edges, edges[4] + 1 * PS, 1)


# FIRST WINDOW

@pytest.mark.parametrize("error", [20 * PS, -7 * PS, -155 * PS])
def test_window_error_has_the_ring_late_positive(error):
    reference = 13e-9 + T_REF * np.arange(3)
    ring = reference[0] + error + T_OUT * np.arange(-20, 20)
    measured, edge = settle.window_error(ring, reference, reference[0] + error - 0.4 * T_OUT)
    assert measured == pytest.approx(error, abs=1e-6 * PS)
    assert edge == reference[0]


def test_window_error_without_a_nearby_reference_fails():
    ring = 13e-9 + T_OUT * np.arange(10)
    reference = np.array([20e-9])
    with pytest.raises(MeasurementError, match="half a reference period"):
        settle.window_error(ring, reference, 13.1e-9)


def test_window_error_without_ring_edges_fails():
    with pytest.raises(MeasurementError, match="no ring edge"):
        settle.window_error(np.array([1e-9]), np.array([2e-9]), 1.5e-9)


def test_first_window_after_the_release(clock):
    time = np.arange(0, 20e-9, 1 * PS)
    window = clock(time, [5e-9, 15e-9], [5.3e-9, 15.3e-9])
    assert settle.first_window(time, window, 0.35, 6e-9) == pytest.approx(15e-9, abs=0.01 * PS)
    with pytest.raises(MeasurementError, match="no window"):
        settle.first_window(time, window, 0.35, 16e-9)


# PUMP

def pump_case(current, balance, errors, capacitance=4e-12, start=0.27):
    charges = current * (np.asarray(errors) - balance)
    return np.concatenate([[start], start + np.cumsum(charges) / capacitance])


@pytest.mark.parametrize("current", [15e-6, -15e-6])
def test_pump_figures_known_answer(current):
    errors = 20 * PS * 0.6 ** np.arange(12) - 1 * PS
    levels = pump_case(current, 0.5 * PS, errors)
    pump = settle.pump_figures(levels, errors, 4e-12)
    assert pump.current == pytest.approx(current, rel=1e-6)
    assert pump.balance == pytest.approx(0.5 * PS, abs=1e-6 * PS)
    assert pump.charge == pytest.approx(current * np.sum(errors - 0.5 * PS), rel=1e-6)
    assert np.sign(pump.excursion) == np.sign(current)
    assert abs(pump.excursion) == pytest.approx(np.max(np.abs(levels - 0.27)), rel=1e-9)


def test_pump_excursion_keeps_the_larger_side():
    levels = np.array([0.27, 0.2702, 0.2703, 0.2699, 0.2695, 0.2698])
    errors = np.array([5, 2, -1, -2, 1]) * PS
    assert settle.pump_figures(levels, errors, 4e-12).excursion == pytest.approx(-0.5e-3, abs=1e-12)
    assert settle.pump_figures(0.54 - levels, errors, 4e-12).excursion == pytest.approx(0.5e-3, abs=1e-12)


def test_pump_figures_need_one_more_reading_than_cycles():
    with pytest.raises(MeasurementError, match="one more"):
        settle.pump_figures(np.zeros(5), np.arange(5) * PS, 4e-12)


def test_pump_figures_refuse_a_missing_reading():
    levels = np.array([0.27, np.nan, 0.2701, 0.2702])
    with pytest.raises(MeasurementError, match="three cycles"):
        settle.pump_figures(levels, np.array([3, 2, 1]) * PS, 4e-12)


def test_pump_figures_refuse_equal_errors():
    with pytest.raises(MeasurementError, match="same error"):
        settle.pump_figures(np.linspace(0.27, 0.271, 5), np.full(4, 2 * PS), 4e-12)


# LEVELS AND CODES

def test_sampled_levels_outside_the_record_fail():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError, match="outside the record"):
        settle.sampled_levels(time, time, [5e-9, 12e-9])


def test_code_at_end_reads_bits_low_first():
    columns = {"time": np.array([0.0, 1e-9])}
    for bit, level in enumerate([0.7, 0.0, 0.0, 0.7, 0.0]):
        columns[f"v(b{bit})"] = np.array([0.0, level])
    assert settle.code_at_end(Waveform(columns), "b", 5, 0.35) == 9


def test_code_at_end_with_a_missing_bit_fails():
    wave = Waveform({"time": np.array([0.0, 1e-9]), "v(b0)": np.array([0.0, 0.7])})
    with pytest.raises(MeasurementError, match="no column"):
        settle.code_at_end(wave, "b", 2, 0.35)


# START SHIFT

def placed(error, clock_lag, period=T_OUT):
    return settle.Placement(released=13e-9, opened=17e-9, error=error, period=period, clock_lag=clock_lag)


@pytest.mark.parametrize("error, shift", [(-117.9 * PS, 137.9 * PS), (45 * PS, -25 * PS)])
def test_start_shift_moves_the_ring_by_the_error(error, shift):
    assert settle.start_shift(placed(error, 60 * PS), 11e-9, 20 * PS, T_OUT) == pytest.approx(shift, abs=1e-6 * PS)


@pytest.mark.parametrize("period", [250.1 * PS, 249.9 * PS])
def test_start_shift_counts_the_period_change_from_the_start(period):
    # the window's ring edge sits 24 periods after the start, so 0.1 ps a period moves it 2.4 ps
    place = placed(-10 * PS, 60 * PS, period)
    start = place.opened - place.error - 24 * period
    expected = 30 * PS - 24 * (T_OUT - period)
    assert settle.start_shift(place, start, 20 * PS, T_OUT) == pytest.approx(expected, abs=0.01 * PS)


@pytest.mark.parametrize("error, clock_lag", [(-117.9 * PS, 120 * PS), (45 * PS, 27 * PS)])
def test_start_shift_that_moves_the_window_fails(error, clock_lag):
    with pytest.raises(MeasurementError, match="window would move"):
        settle.start_shift(placed(error, clock_lag), 11e-9, 20 * PS, T_OUT)


# FB LAG

@pytest.mark.parametrize("lag", [18 * PS, 24 * PS])
def test_fb_lag_from_the_ring_edge_before(lag):
    ring = 1e-9 + T_OUT * np.arange(40)
    gated = ring[[16, 32]] + lag
    assert settle.fb_lag(ring, gated) == pytest.approx(lag, abs=1e-6 * PS)


def test_fb_lag_without_a_ring_edge_close_before_fails():
    ring = 1e-9 + T_OUT * np.arange(4)
    with pytest.raises(MeasurementError, match="no fb edge"):
        settle.fb_lag(ring, [ring[1] + 100 * PS])


# READING A RUN

def test_read_run_drops_a_repeated_time(write_wrdata):
    path = write_wrdata({"time": np.array([0.0, 1e-12, 2e-12, 2e-12]), "v(p3)": np.array([0.0, 0.1, 0.2, 0.3])})
    wave = settle.read_run(path, ["v(p3)"])
    assert list(wave.time) == [0.0, 1e-12, 2e-12]
    assert wave["v(p3)"][-1] == pytest.approx(0.3)


def test_read_run_still_refuses_time_going_back(write_wrdata):
    path = write_wrdata({"time": np.array([0.0, 2e-12, 1e-12]), "v(p3)": np.array([0.0, 0.1, 0.2])})
    with pytest.raises(MeasurementError, match="does not follow"):
        settle.read_run(path, ["v(p3)"])


def test_read_run_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        settle.read_run(tmp_path / "waves.txt", ["v(p3)"])


def test_start_shift_grows_as_the_ring_is_pulled():
    # with the ring's phase pulled, a ps of start moves the error by half a ps
    assert settle.start_shift(placed(10 * PS, 60 * PS), 11e-9, 20 * PS, T_OUT, 0.5) == pytest.approx(20 * PS, abs=1e-6 * PS)


# PUMP BALANCE AT THE FIRST WINDOW

@pytest.mark.parametrize("delay_up, delay_dn", [(60 * PS, 52 * PS), (40 * PS, 47 * PS)])
def test_pump_balance_is_the_difference_of_the_set_delays(clock, delay_up, delay_dn):
    time = np.arange(0, 2e-9, 0.5 * PS)
    opened, reference, ring = 1.0e-9, 1.06e-9, 1.08e-9
    up = clock(time, [reference + delay_up], [ring + delay_dn + 28 * PS])
    dn = clock(time, [ring + delay_dn], [ring + delay_dn + 28 * PS])
    balance = settle.pump_balance(time, up, dn, 0.35, opened, ring, reference)
    assert balance == pytest.approx(delay_up - delay_dn, abs=0.01 * PS)


def test_pump_balance_without_an_up_pulse_is_none(clock):
    time = np.arange(0, 2e-9, 0.5 * PS)
    dn = clock(time, [1.1e-9], [1.13e-9])
    assert settle.pump_balance(time, np.zeros_like(time), dn, 0.35, 1.0e-9, 1.08e-9, 1.06e-9) is None


# PAUSED RUNS

def test_session_carried_on_matches_a_straight_run(cases, tmp_path):
    deck = (cases / "session_rc.sp").read_text()
    session = settle.Session(tmp_path / "paused", "rc", deck, 2 * PS, 6e-9)
    session.run_to(2.5e-9, ["v(p3)"])
    early = settle.read_run(tmp_path / "paused" / "waves.txt", ["v(p3)"])
    session.run_to(5e-9, ["v(p3)"])
    session.close()
    paused = settle.read_run(tmp_path / "paused" / "waves.txt", ["v(p3)"])

    session = settle.Session(tmp_path / "straight", "rc", deck, 2 * PS, 6e-9)
    session.run_to(5e-9, ["v(p3)"])
    session.close()
    whole = settle.read_run(tmp_path / "straight" / "waves.txt", ["v(p3)"])

    assert 2.5e-9 < early.time[-1] < 2.5e-9 + 2 * PS
    assert 5e-9 < paused.time[-1] < 5e-9 + 2 * PS
    assert np.array_equal(paused.time, whole.time)
    assert np.array_equal(paused["v(p3)"], whole["v(p3)"])


def test_session_past_its_transient_fails(cases, tmp_path):
    session = settle.Session(tmp_path, "rc", (cases / "session_rc.sp").read_text(), 2 * PS, 1e-9)
    with pytest.raises(settle.BenchError, match="failed|stopped before"):
        session.run_to(2e-9, ["v(p3)"])


def test_session_of_a_broken_deck_fails(cases, tmp_path):
    deck = (cases / "session_rc.sp").read_text().replace("C1 p3 0 0.1p", "X1 p3 0 no_such_cell")
    with pytest.raises(settle.BenchError):
        session = settle.Session(tmp_path, "rc", deck, 2 * PS, 6e-9)
        session.run_to(2e-9, ["v(p3)"])


def test_session_of_a_deck_without_end_fails(cases, tmp_path):
    deck = (cases / "session_rc.sp").read_text().replace(".end", "")
    with pytest.raises(settle.BenchError, match="does not end"):
        settle.Session(tmp_path, "rc", deck, 2 * PS, 6e-9)


# FB GATE STEPS

def test_gate_step_first_moves_one_for_one():
    assert settle.gate_step(30 * PS, 4.7 * PS, 1.5 * PS) == pytest.approx(3.2 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_gate_step_uses_the_gain_of_two_runs(sign):
    # 3.2 ps more gate moved the balance back by 2.88 ps, a gain of 0.9
    gated = (30 * PS, 1.5 * PS + sign * 4.0 * PS)
    step = settle.gate_step(33.2 * PS, 1.5 * PS + sign * 4.0 * PS - 2.88 * PS, 1.5 * PS, gated)
    assert step == pytest.approx((sign * 4.0 - 2.88) / 0.9 * PS)


@pytest.mark.parametrize("moved, gain", [(9.6, 1.5), (-2.0, 0.5), (0.0, 0.5)])
def test_gate_step_gain_stays_in_its_range(moved, gain):
    gated = (30 * PS, 4 * PS)
    step = settle.gate_step(33.2 * PS, (4 - moved) * PS, 1 * PS, gated)
    assert step == pytest.approx((3 - moved) / gain * PS)
