# ----------------------------------------------------------------------
# ripple.py    Control ripple and its reference-feedthrough jitter
# ----------------------------------------------------------------------

# The jitter relations are (5) to (9) of J. Lee, "High-Speed Circuit
# Designs for Transmitters in Broadband Data Links", IEEE JSSC 2006,
# section IV.C, for a ripple V_m cos(w_ref t) on the control line.

import numpy as np

from .edges import check_positive, check_waveform

SERIES_LIMIT = 1e-2


def _odd_part(theta):
    # (sin x - x cos x) / x^2 cancels badly for small x, so its series is used there
    small = theta < SERIES_LIMIT
    safe = np.where(small, 1.0, theta)
    exact = (np.sin(safe) - safe * np.cos(safe)) / safe ** 2
    series = theta / 3 - theta ** 3 / 30 + theta ** 5 / 840
    return np.where(small, series, exact)


def ripple_amplitude(t, v, f_ref):
    """Amplitude in V of the f_ref component of a nonuniformly sampled waveform.

    The last whole number of reference periods is used. The waveform is
    taken as linear between samples and integrated exactly, so the step
    size of the simulator does not matter. A linear drift is removed first
    as the line through the window's two end values, which leaves a periodic
    waveform and its harmonics untouched.
    """
    t, v = check_waveform(t, v)
    f_ref = check_positive(f_ref, "f_ref")
    periods = int(np.floor((t[-1] - t[0]) * f_ref * (1 + 1e-9)))
    if periods < 1:
        raise ValueError(f"the waveform spans {t[-1] - t[0]:.6g} s, "
                         f"less than one period of {f_ref:.6g} Hz")

    # Window of whole periods, in units of its length
    window = periods / f_ref
    start = max(t[-1] - window, t[0])
    first = np.searchsorted(t, start, side="right")
    times = np.concatenate([[start], t[first:]])
    values = np.concatenate([[np.interp(start, t, v)], v[first:]])
    x = (times - start) / window

    # Drift removal
    values = values - (values[-1] - values[0]) * x

    # Fourier integral, exact for straight segments
    width = np.diff(x)
    middle = (x[:-1] + x[1:]) / 2
    mean = (values[:-1] + values[1:]) / 2
    rise = np.diff(values)
    omega = 2 * np.pi * periods
    theta = omega * width / 2
    fourier = np.sum(np.exp(-1j * omega * middle) * width
                     * (mean * np.sinc(theta / np.pi) - 0.5j * rise * _odd_part(theta)))
    return float(2 * abs(fourier))


def predicted_jitter(kvco_hz_per_v, vm, f_ref, n):
    """Jitter and spur from a control ripple vm at f_ref, relations (5) to (9).

    kvco_hz_per_v is the oscillator gain in Hz/V and is turned into rad/s/V
    here. n is the feedback divide ratio M. Returns beta (rad), the time
    interval error amplitude, rms and peak-to-peak (s) and the spur (dBc).
    """
    kvco = 2 * np.pi * check_positive(kvco_hz_per_v, "kvco_hz_per_v")
    vm = float(vm)
    if not np.isfinite(vm) or vm < 0:
        raise ValueError(f"vm must be finite and not negative, got {vm}")
    omega_ref = 2 * np.pi * check_positive(f_ref, "f_ref")
    n = check_positive(n, "n")

    beta = kvco * vm / omega_ref
    amplitude = kvco * vm / (n * omega_ref ** 2)
    return {
        "beta":        float(beta),
        "amplitude_s": float(amplitude),
        "rms_s":       float(amplitude / np.sqrt(2)),
        "pp_s":        float(2 * amplitude),
        "spur_dbc":    float(20 * np.log10(beta / 2)) if beta > 0 else -np.inf,
    }
