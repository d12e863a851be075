# ----------------------------------------------------------------------
# test_jitter.py    Tests of time interval error, jitter and spur
# ----------------------------------------------------------------------

import numpy as np
import pytest

from bundl.jitter import dj_pp, spur_dbc, tie, tone

F_OUT = 800e6
F_REF = 50e6
PS = 1e-12


def clock(periods, error=None, start=3e-9):
    ideal = start + np.arange(16 * periods) / F_OUT
    return ideal if error is None else ideal + error(ideal - start)


def sine(amplitude, frequency, phase=0.0):
    return lambda t: amplitude * np.sin(2 * np.pi * frequency * t + phase)


# ----------------------------------------------------------------------
# Time interval error
# ----------------------------------------------------------------------

def test_clean_clock_has_no_error():
    edges = clock(20)
    assert np.max(np.abs(tie(edges))) < 1e-20
    assert dj_pp(edges) < 1e-20


def test_tie_removes_the_mean_period():
    # 3 ps of static skew and a 0.1% fast clock are no jitter
    ideal = clock(20)
    edges = 3 * PS + ideal[0] + (ideal - ideal[0]) * 0.999
    assert dj_pp(edges) < 1e-20


@pytest.mark.parametrize("where", [0, -1], ids=["excursion first", "excursion last"])
def test_single_displaced_edge(where):
    edges = clock(2)
    edges[where] += 3 * PS
    index = np.arange(len(edges))
    residual = edges - np.polyval(np.polyfit(index, edges, 1), index)
    assert dj_pp(edges) == pytest.approx(np.ptp(residual), rel=1e-6)
    assert tie(edges) == pytest.approx(residual, abs=1e-19)
    assert dj_pp(edges) > 2.5 * PS


def test_known_answer_800_mhz():
    # 2 ps at 50 MHz, sampled at its peaks. A line fit over 400 tone periods
    # absorbs about 6 / (pi 400) of the amplitude at the record ends, well inside 1%.
    edges = clock(400, sine(2 * PS, F_REF))
    assert dj_pp(edges) == pytest.approx(4 * PS, rel=0.01)
    assert tone(edges, F_REF) == pytest.approx(2 * PS, rel=1e-6)
    assert spur_dbc(edges, F_REF, F_OUT) == pytest.approx(-45.9746, abs=0.001)
    assert spur_dbc(edges, F_REF, F_OUT) == pytest.approx(20 * np.log10(2 * np.pi * F_OUT * 2 * PS / 2), abs=1e-6)


# ----------------------------------------------------------------------
# Tone
# ----------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 0.3, np.pi / 2, 2.0])
def test_tone_does_not_depend_on_phase(phase):
    edges = clock(40, sine(2 * PS, F_REF, phase))
    assert tone(edges, F_REF) == pytest.approx(2 * PS, rel=1e-6)


def test_tone_separates_frequencies():
    error = lambda t: (sine(2 * PS, F_REF, 0.3)(t) + sine(1 * PS, F_REF / 2)(t)
                       + sine(0.7 * PS, 2 * F_REF, 1.0)(t))
    edges = clock(40, error)
    assert tone(edges, F_REF) == pytest.approx(2 * PS, rel=1e-5)
    assert tone(edges, F_REF / 2) == pytest.approx(1 * PS, rel=1e-5)
    assert tone(edges, 2 * F_REF) == pytest.approx(0.7 * PS, rel=1e-5)


def test_tone_over_a_partial_period():
    edges = clock(40, sine(2 * PS, F_REF, 0.3))[:-5]
    assert tone(edges, F_REF) == pytest.approx(2 * PS, rel=1e-6)


def test_spur_needs_edges_of_one_direction():
    # Rising and falling edges together come at twice f_out
    rising = clock(40, sine(2 * PS, F_REF))
    both = np.sort(np.concatenate([rising, rising + 0.5 / F_OUT]))
    with pytest.raises(ValueError, match="not at f_out"):
        spur_dbc(both, F_REF, F_OUT)


def test_spur_of_a_clean_clock():
    assert spur_dbc(clock(4), F_REF, F_OUT) < -200


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edges, message", [
    ([0.0, 1e-9], "edges: need at least 3, got 2"),
    ([0.0, 1e-9, np.nan, 3e-9], "non-finite edges at sample 2"),
    ([0.0, 2e-9, 1e-9, 3e-9], "edges do not increase at index 2"),
    ([[0.0, 1e-9], [2e-9, 3e-9]], "must be 1-D"),
])
def test_tie_bad_edges(edges, message):
    with pytest.raises(ValueError, match=message):
        tie(edges)


@pytest.mark.parametrize("edges, frequency, message", [
    (clock(1)[:8], F_REF, "less than one period"),
    (clock(4), 500e6, "not below half the edge rate"),
    (clock(4), -F_REF, "frequency must be positive"),
])
def test_tone_bad_frequency(edges, frequency, message):
    with pytest.raises(ValueError, match=message):
        tone(edges, frequency)


def test_spur_bad_frequency():
    with pytest.raises(ValueError, match="f_out must be positive"):
        spur_dbc(clock(4), F_REF, 0)
