# ----------------------------------------------------------------------
# test_loop_bench.py    Tests of the loop bench's own measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from bundl.loop_bench import (BenchError, Timing, edge_frequency, mean_high_time, reference_edges,
                               RELEASE, T_REF)


# ----------------------------------------------------------------------
# Frequency from edge times
# ----------------------------------------------------------------------

def test_frequency_of_a_clean_clock():
    edges = 20e-9 + np.arange(33) / 800e6
    assert edge_frequency(edges) == pytest.approx(800e6, rel=1e-12)


def test_frequency_is_not_moved_by_alternating_edge_errors():
    edges = 20e-9 + np.arange(33) / 800e6 + 1e-12 * (-1) ** np.arange(33)
    assert edge_frequency(edges) == pytest.approx(800e6, rel=2e-6)
    assert edge_frequency(edges * 2) == pytest.approx(400e6, rel=2e-6)


def test_too_few_edges_fail():
    with pytest.raises(BenchError):
        edge_frequency([1e-9, 2e-9])


# ----------------------------------------------------------------------
# Reference of a closed-loop run
# ----------------------------------------------------------------------

def _rises(text, vdd):
    words = text[text.index("(") + 1:text.index(")")].split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    rising = (points[1:, 1] == vdd) & (points[:-1, 1] == 0)
    return points[:-1][rising, 0]


def test_reference_carries_the_step_after_the_release():
    timing = Timing(32.76e-9, 1e-9, 5)
    rises = _rises(timing.reference(1.8), 1.8)
    assert rises[1] == pytest.approx(RELEASE - 100e-12)
    assert rises[2] == pytest.approx(32.76e-9 + 1e-9 - 100e-12)
    assert np.diff(rises[2:]) == pytest.approx(np.full(len(rises) - 3, T_REF))


def test_a_div_edge_too_soon_after_the_release_fails():
    with pytest.raises(BenchError):
        Timing(RELEASE + 5e-9, 1e-9, 5)


def test_reference_edges_do_not_overlap():
    text = reference_edges([1e-9, 11.9e-9, 33.66e-9], 1.8)
    words = text[text.index("(") + 1:text.index(")")].split()
    times = np.array(words, dtype=float)[0::2]
    assert np.all(np.diff(times) > 0)


# ----------------------------------------------------------------------
# Ring cycles in each reference cycle
# ----------------------------------------------------------------------

def test_edges_beside_the_reference_edges_count_once():
    from bundl.loop_bench import ring_cycles
    references = 3e-9 + T_REF * np.arange(4)
    rises = references[0] - 2e-12 + np.arange(49) / 800e6
    assert list(ring_cycles(rises, references)) == [16, 16, 16]
    assert list(ring_cycles(rises + 4e-12, references)) == [16, 16, 16]


def test_a_missing_ring_edge_is_counted():
    from bundl.loop_bench import ring_cycles
    references = 3e-9 + T_REF * np.arange(3)
    rises = np.delete(references[0] + 0.1e-9 + np.arange(33) / 800e6, 20)
    assert list(ring_cycles(rises, references)) == [16, 15]


# ----------------------------------------------------------------------
# High time of the divided clock
# ----------------------------------------------------------------------

def _clock(high, period=20e-9, first=15e-9, stop=80e-9, edge=80e-12, vdd=1.8):
    """A clock that is high from reset until `first`, then rises every period for `high`."""
    t = [0.0, first - edge]
    v = [vdd, vdd]
    start = first + period / 2
    t += [first, start - edge]
    v += [0.0, 0.0]
    while start + period < stop:
        t += [start, start + high - edge, start + high, start + period - edge]
        v += [vdd, vdd, 0.0, 0.0]
        start += period
    return np.array(t), np.array(v)


def test_high_time_of_a_short_clock():
    t, v = _clock(9.83e-9)
    assert mean_high_time(t, v, 0.9, RELEASE) == pytest.approx(9.83e-9, abs=1e-13)


def test_the_reset_high_phase_is_left_out():
    t, v = _clock(9.9e-9, first=14e-9)
    assert mean_high_time(t, v, 0.9, RELEASE) == pytest.approx(9.9e-9, abs=1e-13)


def test_a_clock_that_never_falls_again_fails():
    t = np.array([0.0, 20e-9, 20.1e-9, 60e-9])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    with pytest.raises(BenchError):
        mean_high_time(t, v, 0.9, RELEASE)
