# ----------------------------------------------------------------------
# power.py    Mean supply power over a time window
# ----------------------------------------------------------------------

import numpy as np

from .edges import check_waveform


def mean_power(t, v, i, t0=None, t1=None):
    """Time-weighted mean of -v * i in W over [t0, t1] (the whole run by default).

    ngspice's source current is negative when the source delivers power, so
    a supply's power comes out positive. v may be a constant.
    """
    t, i = check_waveform(t, i, "current")
    if np.ndim(v) == 0:
        v = np.full(len(t), v, dtype=float)
    t, v = check_waveform(t, v, "voltage")

    # Window
    t0 = t[0] if t0 is None else float(t0)
    t1 = t[-1] if t1 is None else float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1)) or t0 >= t1:
        raise ValueError(f"the window [{t0:.6g}, {t1:.6g}] s is empty or not finite")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"the window [{t0:.6g}, {t1:.6g}] s is outside the data "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])

    power = -np.interp(times, t, v) * np.interp(times, t, i)
    energy = np.sum((power[:-1] + power[1:]) / 2 * np.diff(times))
    return float(energy / (t1 - t0))
