# ----------------------------------------------------------------------
# jitter.py    Time interval error, deterministic jitter and spur
# ----------------------------------------------------------------------

import numpy as np

from .edges import check_edges, check_positive

RATE_TOLERANCE = 0.05


def _line_residual(values):
    index = np.arange(len(values), dtype=float)
    index -= index.mean()
    centred = values - values.mean()
    slope = np.dot(index, centred) / np.dot(index, index)
    return centred - slope * index


def tie(edges):
    """Time interval error of each edge after the least-squares mean period is removed."""
    edges = check_edges(edges, "edges", minimum=3)
    return _line_residual(edges - edges[0])


def dj_pp(edges):
    """Peak-to-peak time interval error."""
    return float(np.ptp(tie(edges)))


def tone(edges, frequency):
    """Amplitude in s of the time interval error's sinusoid at `frequency`.

    The sine, cosine and the mean period are fitted together, so a record
    that is not a whole number of tone periods does not bias the amplitude.
    """
    edges = check_edges(edges, "edges", minimum=5)
    frequency = check_positive(frequency, "frequency")
    span = edges[-1] - edges[0]
    if span * frequency < 1:
        raise ValueError(f"the edges span {span:.6g} s, less than one period of {frequency:.6g} Hz")
    rate = (len(edges) - 1) / span
    if frequency >= rate / 2:
        raise ValueError(f"{frequency:.6g} Hz is not below half the edge rate ({rate / 2:.6g} Hz)")

    index = np.arange(len(edges), dtype=float)
    angle = 2 * np.pi * frequency * (edges - edges[0])
    basis = np.column_stack([np.ones(len(edges)), (index - index.mean()) / len(edges),
                             np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, tie(edges), rcond=None)[0]
    return float(np.hypot(coefficients[2], coefficients[3]))


def spur_dbc(edges, f_ref, f_out):
    """Reference spur in dBc from the edges of a clock at f_out.

    beta = 2 pi f_out A, where A is the time interval error's amplitude at
    f_ref, and the spur is 20 log10(beta / 2).
    """
    edges = check_edges(edges, "edges", minimum=5)
    f_ref = check_positive(f_ref, "f_ref")
    f_out = check_positive(f_out, "f_out")

    # Edges of the wrong clock or of both directions
    rate = (len(edges) - 1) / (edges[-1] - edges[0])
    if abs(rate / f_out - 1) > RATE_TOLERANCE:
        raise ValueError(f"the edges come at {rate:.6g} Hz, not at f_out = {f_out:.6g} Hz")

    beta = 2 * np.pi * f_out * tone(edges, f_ref)
    if beta == 0:
        return -np.inf
    return float(20 * np.log10(beta / 2))
