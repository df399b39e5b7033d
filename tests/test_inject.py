import numpy as np
import pytest

from gibrax import MeasurementError
from gibrax.inject import couplings, fit_at, matched_shifts, neutral_point, phase_shift, quiet_margin, runt

PS = 1e-12
PERIOD = 250 * PS


def ring_edges(count=12, start=200 * PS):
    return start + PERIOD * np.arange(count)


def stepped(edges, window, shifts):
    """Edges after the window moved by the given shifts, the last one held for the rest."""
    moved = edges.copy()
    later = np.flatnonzero(edges > window)
    for order, index in enumerate(later):
        moved[index] += shifts[min(order, len(shifts) - 1)]
    return moved


# PHASE SHIFT

@pytest.mark.parametrize("shift", [3 * PS, -3 * PS, 0.4 * PS])
def test_matched_shift_both_signs(shift):
    unperturbed = ring_edges()
    assert matched_shifts(unperturbed + shift, unperturbed) == pytest.approx(np.full(12, shift), abs=1e-18)


def test_edge_off_by_a_cycle_fails():
    unperturbed = ring_edges()
    with pytest.raises(MeasurementError, match="from every unperturbed edge"):
        matched_shifts(unperturbed[3:5] + 0.4 * PERIOD, unperturbed)


def test_settled_shift_skips_the_transient():
    unperturbed = ring_edges()
    window = unperturbed[4]
    edges = stepped(unperturbed, window, [-1.2 * PS, -0.95 * PS, -0.88 * PS, -0.879 * PS])
    assert phase_shift(edges, unperturbed, window) == pytest.approx(-0.8795 * PS, abs=1e-16)
    late = stepped(unperturbed, window, [2.5 * PS, 2.1 * PS, 2.0 * PS])
    assert phase_shift(late, unperturbed, window) == pytest.approx(2.0 * PS, abs=1e-16)


def test_unsettled_shift_fails():
    unperturbed = ring_edges()
    window = unperturbed[4]
    edges = stepped(unperturbed, window, [-1.2 * PS, -1.0 * PS, -0.8 * PS, -0.6 * PS])
    with pytest.raises(MeasurementError, match="not settled"):
        phase_shift(edges, unperturbed, window)


def test_too_few_edges_after_the_window():
    unperturbed = ring_edges(7)
    with pytest.raises(MeasurementError, match="1 ring edge"):
        phase_shift(unperturbed, unperturbed, unperturbed[3])


@pytest.mark.parametrize("edges", [[1e-9, np.nan, 2e-9], [2e-9, 1e-9, 3e-9], [[1e-9, 2e-9]]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasurementError):
        matched_shifts(edges, ring_edges())
    with pytest.raises(MeasurementError):
        matched_shifts(ring_edges(), edges)


def test_one_unperturbed_edge_fails():
    with pytest.raises(MeasurementError, match="two at least"):
        matched_shifts(ring_edges(3), ring_edges(1))


# NEUTRAL POINT AND COUPLING

def cases(coupling, neutral, bend=0.0, steps=(2, -2, 5, -5)):
    errors = neutral + np.array(steps, dtype=float) * PS
    offsets = errors - neutral
    return errors, -coupling * offsets - bend * offsets ** 2 / PS


@pytest.mark.parametrize("neutral", [1.5 * PS, -2.0 * PS, 0.0])
def test_neutral_point_of_a_line(neutral):
    errors, shifts = cases(0.39, neutral)
    assert neutral_point(errors, shifts) == pytest.approx(neutral, abs=1e-17)
    assert neutral_point(errors[::-1], shifts[::-1]) == pytest.approx(neutral, abs=1e-17)
    assert neutral_point(errors[:2], shifts[:2]) == pytest.approx(neutral, abs=1e-17)


def test_bend_does_not_move_the_neutral_point():
    # a line through these cases would cross zero 0.09 ps away
    errors, shifts = cases(0.40, 1.2 * PS, bend=0.004)
    assert neutral_point(errors, shifts) == pytest.approx(1.2 * PS, abs=1e-16)
    line = np.polyfit(errors, shifts, 1)
    assert abs(-line[1] / line[0] - 1.2 * PS) > 0.05 * PS


def test_coupling_of_each_case():
    errors, shifts = cases(0.39, 1.5 * PS, steps=(2, -2, 20, -20))
    assert couplings(errors, shifts, 1.5 * PS) == pytest.approx(np.full(4, 0.39), rel=1e-9)
    # a neutral point taken at zero instead reads 0.39 * 2 / 3.5 for the +2 ps case
    assert couplings(errors[[0, 2]], shifts[[0, 2]], 0.0)[0] == pytest.approx(0.39 * 2 / 3.5, rel=1e-9)


def test_coupling_with_an_offset():
    errors, shifts = cases(0.42, 0.5 * PS)
    offset = 0.3 * PS
    assert couplings(errors, shifts + offset, 0.5 * PS, offset) == pytest.approx(np.full(4, 0.42), rel=1e-9)
    assert fit_at(errors, shifts + offset, 0.5 * PS) == pytest.approx(offset, abs=1e-17)


def test_stronger_late_than_early():
    errors = np.array([20, -20, 2, -2]) * PS
    shifts = np.array([-9.0, 7.0, -0.8, 0.8]) * PS
    result = couplings(errors, shifts, 0.0)
    assert result == pytest.approx([0.45, 0.35, 0.4, 0.4], rel=1e-9)
    assert couplings(errors[::-1], shifts[::-1], 0.0) == pytest.approx(result[::-1], rel=1e-9)


def test_cases_one_way_fail():
    errors = np.array([2, -2, 5, -5]) * PS
    shifts = -0.39 * (errors - 8 * PS)
    with pytest.raises(MeasurementError, match="both ways"):
        neutral_point(errors, shifts)


def test_rising_shift_is_no_coupling():
    errors, shifts = cases(-0.39, 0.0)
    with pytest.raises(MeasurementError, match="exactly once|no coupling"):
        neutral_point(errors, shifts)


def test_case_on_the_neutral_point_fails():
    errors, shifts = cases(0.39, 0.0, steps=(2, -2, 0.1))
    with pytest.raises(MeasurementError, match="too close"):
        couplings(errors, shifts, 0.0)


@pytest.mark.parametrize("errors, shifts", [
    ([1e-12, np.nan], [-1e-12, 1e-12]),
    ([1e-12, -1e-12], [-1e-12, np.inf]),
    ([1e-12, -1e-12, 2e-12], [-1e-12, 1e-12]),
    ([[1e-12, -1e-12]], [[-1e-12, 1e-12]]),
])
def test_garbled_cases_fail(errors, shifts):
    with pytest.raises(MeasurementError):
        neutral_point(errors, shifts)
    with pytest.raises(MeasurementError):
        couplings(errors, shifts, 0.0)


def test_single_case_fails():
    with pytest.raises(MeasurementError):
        neutral_point([1e-12], [-1e-12])
    with pytest.raises(MeasurementError):
        couplings([2e-12], [-1e-12], float("nan"))


# SELECT WINDOW

def test_margin_to_the_ring_transitions(clock):
    # p3 falls at 100 ps, rises at 300 ps and falls at 500 ps with 40 ps linear edges, so it
    # is under 10% of 0.7 V from 116 to 284 ps and over 90% from 316 to 484 ps
    time = np.arange(0, 600) * 1.0 * PS
    p3 = clock(time, [-100 * PS, 300 * PS], [100 * PS, 500 * PS], edge=40 * PS)
    assert quiet_margin(time, p3, 150 * PS, 0.07, "below") == pytest.approx(34 * PS, abs=1e-15)
    assert quiet_margin(time, p3, 270 * PS, 0.07, "below") == pytest.approx(14 * PS, abs=1e-15)
    assert quiet_margin(time, p3, 380 * PS, 0.63, "above") == pytest.approx(64 * PS, abs=1e-15)
    assert quiet_margin(time, p3, 470 * PS, 0.63, "above") == pytest.approx(14 * PS, abs=1e-15)
    # inside the rising transition: negative by the distance to the nearer end
    assert quiet_margin(time, p3, 290 * PS, 0.07, "below") == pytest.approx(-6 * PS, abs=1e-15)


def test_margin_needs_both_ends(clock):
    time = np.arange(0, 400) * 1.0 * PS
    p3 = clock(time, [300 * PS], [], edge=40 * PS)
    with pytest.raises(MeasurementError, match="both sides"):
        quiet_margin(time, p3, 150 * PS, 0.07, "below")
    with pytest.raises(MeasurementError, match="outside the record"):
        quiet_margin(time, p3, 500 * PS, 0.07, "below")
    with pytest.raises(ValueError):
        quiet_margin(time, p3, 150 * PS, 0.07, "low")


def test_runt_heights():
    time = np.arange(0, 101) * PS
    ramp = np.linspace(0, 0.7, 101)
    assert runt(time, ramp, 10 * PS, 90 * PS) == 0
    bump = 0.05 * np.exp(-((time - 50 * PS) / (5 * PS)) ** 2)
    assert runt(time, bump, 10 * PS, 90 * PS) == pytest.approx(0.05, rel=1e-6)
    dip = 0.7 - 0.03 * np.exp(-((time - 50 * PS) / (5 * PS)) ** 2)
    assert runt(time, dip, 10 * PS, 90 * PS) == pytest.approx(0.03, rel=1e-6)
    # a bump on a falling edge counts by its fall back, not by the edge
    edge = np.where(time < 60 * PS, 0.7, 0.0) + bump
    assert runt(time, edge, 10 * PS, 90 * PS) == pytest.approx(0.05, rel=1e-3)


def test_runt_span_outside_the_record():
    time = np.arange(0, 101) * PS
    with pytest.raises(MeasurementError, match="not inside"):
        runt(time, np.zeros(101), 50 * PS, 120 * PS)
    with pytest.raises(MeasurementError, match="NaN"):
        runt(time, np.full(101, np.nan), 10 * PS, 20 * PS)
