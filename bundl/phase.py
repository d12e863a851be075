# ----------------------------------------------------------------------
# phase.py    Reference-to-divider phase error, wander and step response
# ----------------------------------------------------------------------

import numpy as np

from .edges import check_edges, check_positive, check_waveform


def _series(errors, minimum):
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"phase errors are not numeric ({error})") from None
    if errors.ndim != 1:
        raise ValueError(f"phase errors must be 1-D, got shape {errors.shape}")
    if len(errors) < minimum:
        raise ValueError(f"phase errors: need at least {minimum}, got {len(errors)}")
    bad = np.flatnonzero(~np.isfinite(errors))
    if bad.size:
        raise ValueError(f"non-finite phase error at index {bad[0]} ({errors[bad[0]]})")
    return errors


def phase_errors(ref_edges, div_edges, period):
    """Delay from each reference rising edge to its div_i rising edge, in s.

    Positive when div_i is late. Each reference edge must have exactly one
    div_i edge in [-period/2, +period/2) around it.
    """
    ref = check_edges(ref_edges, "reference edges")
    div = check_edges(div_edges, "div_i edges")
    period = check_positive(period, "period")
    half = period / 2

    # Reference spacing
    spacing = np.diff(ref)
    odd = np.flatnonzero(np.abs(spacing - period) > half)
    if odd.size:
        k = odd[0]
        raise ValueError(f"reference edges {k} and {k + 1} are {spacing[k]:.6g} s apart, "
                         f"not one period ({period:.6g} s); an edge is missing or extra")

    # One div_i edge per reference edge
    low = np.searchsorted(div, ref - half)
    high = np.searchsorted(div, ref + half)
    count = high - low
    missing = np.flatnonzero(count == 0)
    if missing.size:
        k = missing[0]
        raise ValueError(f"reference edge {k} at {ref[k]:.9g} s has no div_i edge "
                         f"within {half:.6g} s")
    extra = np.flatnonzero(count > 1)
    if extra.size:
        k = extra[0]
        raise ValueError(f"reference edge {k} at {ref[k]:.9g} s has {count[k]} div_i edges "
                         f"within {half:.6g} s; div_i is not at the reference rate")
    between = np.searchsorted(div, ref[-1] + half) - np.searchsorted(div, ref[0] - half)
    if between != len(ref):
        raise ValueError(f"{between} div_i edges fall among {len(ref)} reference edges; "
                         f"the edges are garbled")

    return div[low] - ref


def lock_wander(errors, last=10):
    """Peak-to-peak spread of the last `last` phase errors."""
    if int(last) != last or last < 2:
        raise ValueError(f"last must be a whole number of at least 2, got {last}")
    last = int(last)
    errors = _series(errors, 1)
    if len(errors) < last:
        raise ValueError(f"lock wander needs the last {last} phase errors, got only {len(errors)}")
    return float(np.ptp(errors[-last:]))


def _settle_index(errors, step, band):
    outside = np.flatnonzero(np.abs(errors) > band * abs(step))
    if not outside.size:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1)


def _step(step, band):
    step = float(step)
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step must be finite and not zero, got {step}")
    return step, check_positive(band, "band")


def step_response(errors, step, band=0.05):
    """Phase-step peak and settling index of a phase error sequence.

    The loop starts with an error of `step` and corrects it. The peak is the
    largest move of the feedback phase as a fraction of the step, max((step -
    error) / step): 1.0 without overshoot, 1.2 for an error that undershoots
    to -0.2 step. The settling index is the first index from which every error
    stays within band * |step|, or None if the last one does not.
    """
    errors = _series(errors, 1)
    step, band = _step(step, band)
    peak = float(np.max((step - errors) / step))
    return peak, _settle_index(errors, step, band)


def settle_time(times, errors, step, band=0.05):
    """Time on the `times` axis after which every error stays within band * |step|.

    The time is interpolated to where the error enters the band, or None
    if the last error is outside it.
    """
    times, errors = check_waveform(times, errors, "errors")
    step, band = _step(step, band)
    index = _settle_index(errors, step, band)
    if index is None:
        return None
    if index == 0:
        return float(times[0])
    before, after = errors[index - 1], errors[index]
    edge = band * abs(step) * np.sign(before)
    fraction = (edge - before) / (after - before)
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]))


def phase_slope(errors, cycles=3):
    """Least-squares slope of the first `cycles` + 1 phase errors, in s per reference cycle."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles}")
    cycles = int(cycles)
    errors = _series(errors, cycles + 1)[:cycles + 1]
    return float(np.polyfit(np.arange(cycles + 1, dtype=float), errors, 1)[0])
