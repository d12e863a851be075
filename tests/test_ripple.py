# ----------------------------------------------------------------------
# test_ripple.py    Tests of control ripple and feedthrough jitter
# ----------------------------------------------------------------------

import numpy as np
import pytest

from bundl.edges import crossings
from bundl.jitter import dj_pp, spur_dbc, tie, tone
from bundl.ripple import predicted_jitter, ripple_amplitude

F_REF = 50e6
KVCO = 360e6


def sampled(function, end, step=25e-12, seed=7):
    # Simulator-like grid: every step between 0.2 and 1.8 times the nominal one
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * end / step)) * step
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= end]
    return t, function(t)


# ----------------------------------------------------------------------
# Relations (5) to (9)
# ----------------------------------------------------------------------

def test_known_answer():
    # 360 MHz/V, 1 mV at 50 MHz, M = 16, worked by hand:
    # beta = 360e6 * 1e-3 / 50e6, amplitude = beta / (16 * 2 pi * 50e6)
    result = predicted_jitter(KVCO, 1e-3, F_REF, 16)
    assert result["beta"] == pytest.approx(7.2e-3, rel=1e-6)
    assert result["amplitude_s"] == pytest.approx(1.43239e-12, rel=1e-5)
    assert result["rms_s"] == pytest.approx(1.01286e-12, rel=1e-5)
    assert result["pp_s"] == pytest.approx(2.86479e-12, rel=1e-5)
    assert result["spur_dbc"] == pytest.approx(-48.8739, abs=1e-4)


def test_ripple_budget():
    # 4.9 mV just meets -35 dBc, and 0.73 mV gives about -52 dBc and 2.1 ps
    assert predicted_jitter(KVCO, 4.9e-3, F_REF, 16)["spur_dbc"] == pytest.approx(-35.070, abs=1e-3)
    budget = predicted_jitter(KVCO, 0.73e-3, F_REF, 16)
    assert budget["spur_dbc"] == pytest.approx(-51.607, abs=1e-3)
    assert budget["pp_s"] == pytest.approx(2.0913e-12, rel=1e-4)


def test_relations_scale():
    base = predicted_jitter(KVCO, 1e-3, F_REF, 16)
    double = predicted_jitter(KVCO, 2e-3, F_REF, 16)
    assert double["pp_s"] == pytest.approx(2 * base["pp_s"])
    assert double["spur_dbc"] - base["spur_dbc"] == pytest.approx(20 * np.log10(2))
    assert predicted_jitter(KVCO, 1e-3, 2 * F_REF, 16)["pp_s"] == pytest.approx(base["pp_s"] / 4)
    assert predicted_jitter(KVCO, 1e-3, F_REF, 32)["beta"] == pytest.approx(base["beta"])
    assert predicted_jitter(KVCO, 0.0, F_REF, 16)["spur_dbc"] == -np.inf


@pytest.mark.parametrize("arguments, message", [
    ((0, 1e-3, F_REF, 16), "kvco_hz_per_v must be positive"),
    ((KVCO, -1e-3, F_REF, 16), "vm must be finite and not negative"),
    ((KVCO, np.nan, F_REF, 16), "vm must be finite and not negative"),
    ((KVCO, 1e-3, 0, 16), "f_ref must be positive"),
    ((KVCO, 1e-3, F_REF, 0), "n must be positive"),
])
def test_relations_bad_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        predicted_jitter(*arguments)


# ----------------------------------------------------------------------
# Ripple amplitude
# ----------------------------------------------------------------------

def control(t, phase=0.7):
    # 1 mV at f_ref over 0.9 V, a drift and two harmonics
    return (0.9 + 2e4 * t + 1e-3 * np.cos(2 * np.pi * F_REF * t + phase)
            + 3e-3 * np.cos(4 * np.pi * F_REF * t) + 0.5e-3 * np.sin(6 * np.pi * F_REF * t))


@pytest.mark.parametrize("phase", [0.0, 0.7, np.pi / 2, 3.0])
def test_ripple_of_a_nonuniform_waveform(phase):
    t, v = sampled(lambda t: control(t, phase), 1.013e-6)
    assert ripple_amplitude(t, v, F_REF) == pytest.approx(1e-3, rel=1e-3)


def test_ripple_of_a_square_wave():
    # +-2 mV square wave with 10 ps edges, sampled at its corners only: fundamental 4 a / pi
    period = 1 / F_REF
    corners = np.array([0.0, 10e-12, period / 2, period / 2 + 10e-12])
    t = np.concatenate([corners + k * period for k in range(5)] + [[5 * period]])
    v = np.tile([-2e-3, 2e-3, 2e-3, -2e-3], 5)
    v = np.append(v, -2e-3)
    edge = np.sinc(F_REF * 10e-12)
    assert ripple_amplitude(t, v, F_REF) == pytest.approx(4 * 2e-3 / np.pi * edge, rel=1e-9)


def test_ripple_uses_the_last_whole_periods():
    # A start-up kick in the first 0.2 period must be left out
    t, v = sampled(lambda t: control(t) + np.where(t < 0.2 / F_REF, 0.2, 0.0), 10.3 / F_REF)
    assert ripple_amplitude(t, v, F_REF) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("t, v, f_ref, message", [
    ([0, 1e-9, 2e-9], [0.9, 0.9, 0.9], F_REF, "less than one period"),
    ([0, 1e-9, 2e-9], [0.9, 0.9], F_REF, "time has 3 samples but v has 2"),
    ([0, 1e-9, 2e-9], [0.9, np.nan, 0.9], F_REF, "non-finite v at sample 1"),
    ([0, 1e-9, 2e-9], [0.9, 0.9, 0.9], -F_REF, "f_ref must be positive"),
])
def test_ripple_bad_input(t, v, f_ref, message):
    with pytest.raises(ValueError, match=message):
        ripple_amplitude(t, v, f_ref)


# ----------------------------------------------------------------------
# Ripple to edges, through an ideal oscillator
# ----------------------------------------------------------------------

def test_ripple_predicts_the_measured_edges():
    # A 4.9 mV ripple on vctrl moves the output phase by beta sin(w_ref t), relation (5)
    vm, n, periods = 4.9e-3, 16, 200
    f_out = n * F_REF
    beta = 2 * np.pi * KVCO * vm / (2 * np.pi * F_REF)
    end = periods / F_REF

    t, vctrl = sampled(lambda t: 0.9 + vm * np.cos(2 * np.pi * F_REF * t), end)
    predicted = predicted_jitter(KVCO, ripple_amplitude(t, vctrl, F_REF), F_REF, n)

    t, out = sampled(lambda t: np.sin(2 * np.pi * f_out * t + beta * np.sin(2 * np.pi * F_REF * t)),
                     end, step=25e-12)
    edges = crossings(t, out, 0.0, "rise")

    assert predicted["beta"] == pytest.approx(beta, rel=1e-4)
    assert tone(edges, F_REF) == pytest.approx(predicted["amplitude_s"], rel=1e-3)
    assert dj_pp(edges) == pytest.approx(predicted["pp_s"], rel=0.02)
    assert np.std(tie(edges)) == pytest.approx(predicted["rms_s"], rel=0.02)
    assert spur_dbc(edges, F_REF, f_out) == pytest.approx(predicted["spur_dbc"], abs=0.01)
