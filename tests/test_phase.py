# ----------------------------------------------------------------------
# test_phase.py    Tests of phase error, wander and step response
# ----------------------------------------------------------------------

import numpy as np
import pytest

from bundl.phase import lock_wander, phase_errors, settle_time, step_response

PERIOD = 20e-9
REF = 5e-9 + PERIOD * np.arange(12)
ERRORS = 1e-12 * np.array([1000, -300, 200, 0, 9900, -9900, 45, -45, 7, 0, 3, -2])


# ----------------------------------------------------------------------
# Phase errors
# ----------------------------------------------------------------------

def test_late_div_is_positive():
    errors = phase_errors(REF, REF + ERRORS, PERIOD)
    assert errors == pytest.approx(ERRORS, abs=1e-21)
    assert errors[0] > 0 and errors[1] < 0


def test_div_edges_outside_the_span_are_ignored():
    div = np.concatenate([[REF[0] - 15e-9], REF + ERRORS, [REF[-1] + 15e-9]])
    assert phase_errors(REF, div, PERIOD) == pytest.approx(ERRORS, abs=1e-21)


def test_missing_div_edge():
    div = np.delete(REF + ERRORS, 3)
    with pytest.raises(ValueError, match="reference edge 3 at .* has no div_i edge"):
        phase_errors(REF, div, PERIOD)


def test_div_at_twice_the_rate():
    div = np.sort(np.concatenate([REF, REF + PERIOD / 2]))
    with pytest.raises(ValueError, match="2 div_i edges .* not at the reference rate"):
        phase_errors(REF, div, PERIOD)


def test_missing_reference_edge():
    with pytest.raises(ValueError, match="reference edges 4 and 5 are .* an edge is missing"):
        phase_errors(np.delete(REF, 5), REF, PERIOD)


@pytest.mark.parametrize("ref, div, period, message", [
    (REF, [], PERIOD, "div_i edges: need at least 1, got 0"),
    ([np.nan, 25e-9], REF, PERIOD, "non-finite reference edges at sample 0"),
    (REF, REF[::-1], PERIOD, "div_i edges do not increase at index 1"),
    (REF, REF, 0.0, "period must be positive"),
    (REF, REF, np.inf, "period must be positive"),
])
def test_garbled_edges(ref, div, period, message):
    with pytest.raises(ValueError, match=message):
        phase_errors(ref, div, period)


# ----------------------------------------------------------------------
# Lock wander
# ----------------------------------------------------------------------

WINDOW = 1e-12 * np.array([30, 2, 3, -1, 0, 4, 1, 2, -5, 0])


@pytest.mark.parametrize("window", [WINDOW, WINDOW[::-1]], ids=["peak first", "peak last"])
def test_wander_of_the_last_ten(window):
    errors = np.concatenate([[1e-9, -2e-10], window])
    assert lock_wander(errors) == pytest.approx(35e-12, abs=1e-21)


def test_wander_window_length():
    errors = np.concatenate([[1e-9, -2e-10], WINDOW])
    assert lock_wander(errors, last=5) == pytest.approx(9e-12, abs=1e-21)
    assert lock_wander(errors, last=11) == pytest.approx(230e-12, abs=1e-21)


@pytest.mark.parametrize("errors, last, message", [
    (WINDOW[:9], 10, "needs the last 10 phase errors, got only 9"),
    (np.append(WINDOW, np.nan), 10, "non-finite phase error at index 10"),
    (WINDOW, 1, "last must be a whole number of at least 2"),
    (WINDOW, 2.5, "last must be a whole number of at least 2"),
])
def test_wander_bad_input(errors, last, message):
    with pytest.raises(ValueError, match=message):
        lock_wander(errors, last)


# ----------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------

STEP = 1e-9


@pytest.mark.parametrize("errors, peak, index", [
    ([1.0, 0.5, -0.2, -0.1, 0.03, 0.01, 0.0], 1.2, 4),
    ([1.0, 0.4, -0.1, -0.25, 0.02, -0.01, 0.0], 1.25, 4),
    ([1.0, 0.6, 0.3, 0.1, 0.04, 0.01], 0.99, 4),
    ([1.0, 0.5, 0.01, 0.02, 0.08, 0.01, 0.0], 1.0, 5),
    ([0.04, -0.03, 0.0], 1.03, 0),
])
def test_step_peak_and_settling(errors, peak, index):
    errors = STEP * np.array(errors)
    assert step_response(errors, STEP) == (pytest.approx(peak, abs=1e-12), index)
    assert step_response(-errors, -STEP) == (pytest.approx(peak, abs=1e-12), index)


def test_step_not_settled():
    errors = STEP * np.array([1.0, 0.5, -0.2, 0.01, 0.06])
    assert step_response(errors, STEP)[1] is None
    assert step_response(errors, STEP, band=0.1)[1] == 3


@pytest.mark.parametrize("errors, step, message", [
    ([1.0, 0.5], 0.0, "step must be finite and not zero"),
    ([1.0, np.nan], 1.0, "non-finite phase error at index 1"),
    ([], 1.0, "phase errors: need at least 1, got 0"),
])
def test_step_bad_input(errors, step, message):
    with pytest.raises(ValueError, match=message):
        step_response(errors, step)


# ----------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------

TIMES = PERIOD * np.arange(7)


def test_settles_from_below():
    errors = STEP * np.array([1.0, 0.5, -0.2, -0.1, 0.03, 0.01, 0.0])
    expected = 3 * PERIOD + PERIOD * 0.05 / 0.13
    assert settle_time(TIMES, errors, STEP) == pytest.approx(expected, abs=1e-18)
    assert settle_time(TIMES, -errors, -STEP) == pytest.approx(expected, abs=1e-18)


def test_settles_from_above():
    errors = STEP * np.array([1.0, 0.5, 0.2, 0.0, 0.01, -0.02, 0.0])
    assert settle_time(TIMES, errors, STEP) == pytest.approx(2.75 * PERIOD, abs=1e-18)
    assert settle_time(TIMES, errors, STEP, band=0.25) == pytest.approx(PERIOD * (1 + 0.25 / 0.3), abs=1e-18)


def test_settle_time_edge_cases():
    assert settle_time(TIMES, np.zeros(7), STEP) == TIMES[0]
    assert settle_time(TIMES, STEP * np.array([1, 0.5, 0, 0, 0, 0, 0.1]), STEP) is None


def test_settle_time_bad_input():
    with pytest.raises(ValueError, match="time has 7 samples but errors has 6"):
        settle_time(TIMES, np.zeros(6), STEP)
    with pytest.raises(ValueError, match="band must be positive"):
        settle_time(TIMES, np.zeros(7), STEP, band=0)


# ----------------------------------------------------------------------
# Phase slope at the start of a window
# ----------------------------------------------------------------------

def test_slope_of_a_ramp():
    from bundl.phase import phase_slope
    ramp = 1e-12 * np.array([10.0, 34.0, 58.0, 82.0, 500.0])
    assert phase_slope(ramp) == pytest.approx(24e-12, rel=1e-9)
    assert phase_slope(-ramp) == pytest.approx(-24e-12, rel=1e-9)


def test_slope_reads_only_the_first_cycles():
    from bundl.phase import phase_slope
    errors = 1e-12 * np.array([5.0, 5.0, 5.0, 5.0, 900.0, -900.0])
    assert phase_slope(errors) == pytest.approx(0.0, abs=1e-18)
    assert phase_slope(errors, cycles=4) > 100e-12


def test_slope_needs_enough_errors():
    from bundl.phase import phase_slope
    with pytest.raises(ValueError):
        phase_slope([1e-12, 2e-12, 3e-12])
    with pytest.raises(ValueError):
        phase_slope([1e-12, float("nan"), 3e-12, 4e-12])
