# ----------------------------------------------------------------------
# test_power.py    Tests of mean supply power
# ----------------------------------------------------------------------


import numpy as np
import pytest

from bundl.power import mean_power
from bundl.raw import read_raw

PERIOD = 10e-9


def pulsed_supply(periods=4):
    # -1 mA with a 1 ns triangle to -11 mA each period, sampled densely only in the pulse
    t, i = [], []
    for k in range(periods):
        start = k * PERIOD
        pulse = start + np.linspace(2e-9, 3e-9, 41)
        t += [start, start + 1e-9] + list(pulse) + [start + 6e-9]
        i += [-1e-3, -1e-3] + list(-1e-3 - 10e-3 * (1 - np.abs(np.linspace(-1, 1, 41)))) + [-1e-3]
    t.append(periods * PERIOD)
    i.append(-1e-3)
    return np.array(t), np.array(i)


def test_time_weighted_mean():
    # 1 mA plus 10 mA over half of 1 ns in 10 ns, at 1.8 V
    t, i = pulsed_supply()
    assert mean_power(t, 1.8, i) == pytest.approx(1.8 * 1.5e-3, rel=1e-9)
    assert abs(np.mean(-1.8 * i) - 2.7e-3) > 5e-3


def test_delivered_power_is_positive():
    t, i = pulsed_supply()
    assert mean_power(t, 1.8, i) > 0
    assert mean_power(t, 1.8, -i) == pytest.approx(-1.8 * 1.5e-3, rel=1e-9)


def test_voltage_vector():
    t = np.linspace(0, 4 * PERIOD, 4001)
    v = 1.8 + 0.1 * np.sin(2 * np.pi * t / PERIOD)
    assert mean_power(t, v, np.full(len(t), -2e-3)) == pytest.approx(3.6e-3, rel=1e-9)


def test_window_between_samples():
    # A ramp from 0 to -2 mA sampled at its ends only, at 1 V
    t = np.array([0.0, 10e-9])
    i = np.array([0.0, -2e-3])
    assert mean_power(t, 1.0, i) == pytest.approx(1e-3, rel=1e-12)
    assert mean_power(t, 1.0, i, t0=2.5e-9, t1=7.5e-9) == pytest.approx(1e-3, rel=1e-12)
    assert mean_power(t, 1.0, i, t1=5e-9) == pytest.approx(0.5e-3, rel=1e-12)
    assert mean_power(t, 1.0, i, t0=5e-9) == pytest.approx(1.5e-3, rel=1e-12)


def test_ngspice_supply(probe):
    vectors = read_raw(probe / "rc_probe.raw")
    assert mean_power(vectors["time"], 1.8, vectors["i(vdd)"]) == pytest.approx(1.8e-3, rel=1e-9)


@pytest.mark.parametrize("t, v, i, window, message", [
    ([0, 1, 2], [1, 1, 1], [0, 0], {}, "time has 3 samples but current has 2"),
    ([0, 1, 2], [1, 1], [0, 0, 0], {}, "time has 3 samples but voltage has 2"),
    ([0, 1, 2], 1.8, [0, np.nan, 0], {}, "non-finite current at sample 1"),
    ([0, 1, 2], [1, np.nan, 1], [0, 0, 0], {}, "non-finite voltage at sample 1"),
    ([0, 1, 1], 1.8, [0, 0, 0], {}, "time does not increase"),
    ([0, 1, 2], 1.8, [0, 0, 0], {"t0": 1.5, "t1": 0.5}, "empty"),
    ([0, 1, 2], 1.8, [0, 0, 0], {"t0": -1.0}, "outside the data"),
    ([0, 1, 2], 1.8, [0, 0, 0], {"t1": 3.0}, "outside the data"),
])
def test_bad_input(t, v, i, window, message):
    with pytest.raises(ValueError, match=message):
        mean_power(t, v, i, **window)
