# ----------------------------------------------------------------------
# test_edges.py    Tests of threshold crossings
# ----------------------------------------------------------------------

import numpy as np
import pytest

from bundl.edges import crossings


def clock(seed=3):
    # 10 ns period, 0.2 ns rise from 1 ns, 3 ns high, 0.4 ns fall
    corners_t, corners_v = [0.0], [0.0]
    for start in (0.0, 10e-9, 20e-9):
        corners_t += [start + 1e-9, start + 1.2e-9, start + 4.2e-9, start + 4.6e-9]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    corners_t.append(30e-9)
    corners_v.append(0.0)
    extra = np.random.default_rng(seed).uniform(0, 30e-9, 400)
    t = np.unique(np.concatenate([corners_t, extra]))
    return t, np.interp(t, corners_t, corners_v)


# ----------------------------------------------------------------------
# Known edges
# ----------------------------------------------------------------------

def test_rise_and_fall_are_not_swapped():
    t, v = clock()
    assert crossings(t, v, 0.9, "rise") == pytest.approx([1.1e-9, 11.1e-9, 21.1e-9], abs=1e-18)
    assert crossings(t, v, 0.9, "fall") == pytest.approx([4.4e-9, 14.4e-9, 24.4e-9], abs=1e-18)


def test_rise_is_the_default():
    t, v = clock()
    assert np.array_equal(crossings(t, v, 0.9), crossings(t, v, 0.9, "rise"))


def test_both_are_in_time_order():
    t, v = clock()
    expected = [1.1e-9, 4.4e-9, 11.1e-9, 14.4e-9, 21.1e-9, 24.4e-9]
    assert crossings(t, v, 0.9, "both") == pytest.approx(expected, abs=1e-18)


def test_level_off_centre():
    t, v = clock()
    assert crossings(t, v, 0.45, "rise")[0] == pytest.approx(1.05e-9, abs=1e-18)
    assert crossings(t, v, 0.45, "fall")[0] == pytest.approx(4.5e-9, abs=1e-18)


def test_sample_on_the_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert crossings(t, v, 0.9, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.9, "fall") == pytest.approx([3.0])


def test_no_crossing():
    t = np.linspace(0, 1, 11)
    assert crossings(t, np.full(11, 0.2), 0.9).size == 0
    assert crossings(t, np.full(11, 1.7), 0.9, "both").size == 0


# ----------------------------------------------------------------------
# Hysteresis
# ----------------------------------------------------------------------

GLITCH_T = np.arange(8.0)
GLITCH_V = np.array([0.0, 0.85, 0.95, 0.88, 0.93, 1.8, 0.87, 1.8])


def test_glitch_counts_without_hysteresis():
    assert crossings(GLITCH_T, GLITCH_V, 0.9, "rise") == pytest.approx([1.5, 3.4, 6 + 0.03 / 0.93])
    assert crossings(GLITCH_T, GLITCH_V, 0.9, "fall") == pytest.approx([2 + 0.05 / 0.07, 5 + 0.9 / 0.93])


def test_hysteresis_rejects_glitches():
    # Band 0.8 to 1.0: the rise is the last crossing of 0.9 below 1.0, and the dip to 0.87 is no edge
    assert crossings(GLITCH_T, GLITCH_V, 0.9, "rise", hysteresis=0.2) == pytest.approx([3.4])
    assert crossings(GLITCH_T, GLITCH_V, 0.9, "fall", hysteresis=0.2).size == 0


def test_hysteresis_on_a_falling_glitch():
    t = GLITCH_T
    v = 1.8 - GLITCH_V
    assert crossings(t, v, 0.9, "fall", hysteresis=0.2) == pytest.approx([3.4])
    assert crossings(t, v, 0.9, "rise", hysteresis=0.2).size == 0


def test_start_inside_the_band_gives_no_edge():
    t = np.arange(4.0)
    v = np.array([0.92, 1.8, 0.0, 1.8])
    assert crossings(t, v, 0.9, "rise", hysteresis=0.2) == pytest.approx([2.5])
    assert crossings(t, v, 0.9, "fall", hysteresis=0.2) == pytest.approx([1.5])


def test_hysteresis_keeps_clean_edges():
    t, v = clock()
    assert np.allclose(crossings(t, v, 0.9, "both", hysteresis=0.4),
                       crossings(t, v, 0.9, "both"), rtol=0, atol=1e-18)


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("t, v, message", [
    ([0, 1, 2], [0, 1], "time has 3 samples but v has 2"),
    ([0], [0], "at least 2 samples"),
    ([0, 1, 1, 2], [0, 1, 0, 1], "time does not increase at sample 2"),
    ([0, 2, 1, 3], [0, 1, 0, 1], "time does not increase at sample 2"),
    ([0, 1, 2, 3], [0, 1, np.nan, 1], "non-finite v at sample 2"),
    ([0, np.nan, 2, 3], [0, 1, 0, 1], "non-finite time at sample 1"),
    ([0, 1, 2, 3], [0, 1, "high", 1], "v is not numeric"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], "must be 1-D"),
])
def test_bad_waveform(t, v, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v, 0.5)


@pytest.mark.parametrize("options, message", [
    ({"direction": "up"}, "direction must be one of"),
    ({"hysteresis": -0.1}, "hysteresis must be finite and not negative"),
    ({"hysteresis": np.nan}, "hysteresis must be finite and not negative"),
])
def test_bad_options(options, message):
    t, v = clock()
    with pytest.raises(ValueError, match=message):
        crossings(t, v, 0.9, **options)


def test_bad_level():
    t, v = clock()
    with pytest.raises(ValueError, match="level must be finite"):
        crossings(t, v, np.nan)


# ----------------------------------------------------------------------
# Levels sampled at given times
# ----------------------------------------------------------------------

def _q2_wave():
    # High, then low from 50 to 90 ns, then high again
    t = np.array([0, 49.9, 50, 89.9, 90, 200]) * 1e-9
    v = np.array([1.8, 1.8, 0, 0, 1.8, 1.8])
    return t, v


def test_low_samples_are_counted():
    from bundl.edges import count_low_samples
    t, v = _q2_wave()
    samples = (10 + 20 * np.arange(9)) * 1e-9
    assert count_low_samples(t, v, samples, 0.9) == 2


def test_a_signal_low_before_the_window_still_counts():
    from bundl.edges import count_low_samples
    t = np.array([0, 200]) * 1e-9
    low = np.zeros(2)
    samples = (10 + 20 * np.arange(9)) * 1e-9
    assert count_low_samples(t, low, samples, 0.9) == 9
    assert count_low_samples(t, low + 1.8, samples, 0.9) == 0


def test_samples_outside_the_data_fail():
    from bundl.edges import count_low_samples
    t, v = _q2_wave()
    with pytest.raises(ValueError):
        count_low_samples(t, v, [150e-9, 250e-9], 0.9)
    with pytest.raises(ValueError):
        count_low_samples(t, v, [60e-9, 40e-9], 0.9)
