# ----------------------------------------------------------------------
# edges.py    Threshold crossings of sampled waveforms
# ----------------------------------------------------------------------

import numpy as np

DIRECTIONS = ("rise", "fall", "both")


def _numbers(x, name):
    try:
        return np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric ({error})") from None


def _finite(x, name):
    bad = np.flatnonzero(~np.isfinite(x))
    if bad.size:
        raise ValueError(f"non-finite {name} at sample {bad[0]} ({x[bad[0]]})")


def check_positive(value, name):
    """Return value as a float, or raise ValueError unless it is positive and finite."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def check_waveform(t, v, name="v"):
    """Return (t, v) as float arrays, or raise ValueError for an unusable waveform."""
    t = _numbers(t, "time")
    v = _numbers(v, name)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"time and {name} must be 1-D, got shapes {t.shape} and {v.shape}")
    if len(t) != len(v):
        raise ValueError(f"time has {len(t)} samples but {name} has {len(v)}")
    if len(t) < 2:
        raise ValueError(f"a waveform needs at least 2 samples, got {len(t)}")
    _finite(t, "time")
    _finite(v, name)
    stall = np.flatnonzero(np.diff(t) <= 0)
    if stall.size:
        k = stall[0]
        raise ValueError(f"time does not increase at sample {k + 1} "
                         f"({t[k]:.9g} s, then {t[k + 1]:.9g} s)")
    return t, v


def check_edges(edges, name="edges", minimum=1):
    """Return edge times as a float array, or raise ValueError if they are unusable."""
    edges = _numbers(edges, name)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {edges.shape}")
    if len(edges) < minimum:
        raise ValueError(f"{name}: need at least {minimum}, got {len(edges)}")
    _finite(edges, name)
    stall = np.flatnonzero(np.diff(edges) <= 0)
    if stall.size:
        k = stall[0]
        raise ValueError(f"{name} do not increase at index {k + 1} "
                         f"({edges[k]:.9g} s, then {edges[k + 1]:.9g} s)")
    return edges


def crossings(t, v, level, direction="rise", hysteresis=0.0):
    """Times where v crosses level, linearly interpolated between samples.

    With hysteresis h, an edge counts only once v has gone from below
    level - h/2 to at least level + h/2 (or back for a fall), and its time is
    the last crossing of level on the way.
    """
    t, v = check_waveform(t, v)
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")
    level = float(level)
    hysteresis = float(hysteresis)
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    if not np.isfinite(hysteresis) or hysteresis < 0:
        raise ValueError(f"hysteresis must be finite and not negative, got {hysteresis}")

    # Band state of every sample
    upper = level + hysteresis / 2
    lower = level - hysteresis / 2
    state = np.zeros(len(v), dtype=np.int8)
    state[v >= upper] = 1
    state[v < lower] = -1

    # State changes outside the band
    settled = np.flatnonzero(state)
    settled_state = state[settled]
    change = np.flatnonzero(settled_state[1:] != settled_state[:-1]) + 1
    entry = settled[change]
    rising = settled_state[change] > 0

    # Last level crossing before each change
    above = v >= level
    up = np.flatnonzero(~above[:-1] & above[1:])
    down = np.flatnonzero(above[:-1] & ~above[1:])
    found = []
    if direction in ("rise", "both"):
        found.append(up[np.searchsorted(up, entry[rising]) - 1])
    if direction in ("fall", "both"):
        found.append(down[np.searchsorted(down, entry[~rising]) - 1])
    m = np.sort(np.concatenate(found))

    return t[m] + (level - v[m]) * (t[m + 1] - t[m]) / (v[m + 1] - v[m])


def count_low_samples(t, v, sample_times, level):
    """How many of the sample times find v below level, v linearly interpolated."""
    t, v = check_waveform(t, v)
    samples = check_edges(sample_times, "sample times")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    if samples[0] < t[0] or samples[-1] > t[-1]:
        raise ValueError(f"sample times [{samples[0]:.6g}, {samples[-1]:.6g}] s lie outside the data "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    return int(np.sum(np.interp(samples, t, v) < level))
