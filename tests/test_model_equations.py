# ----------------------------------------------------------------------
# test_model_equations.py    Loop equations against closed forms
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from bundl.loop_equations import (NOMINAL_GAIN, figures, filter_impedance, gain_product, loop_response,
                                  series_rc)

# Second-order loop: G = K (1 + s tau) / s^2, K = Icp Kvco / (N C), tau = R C
ICP, KVCO, DIVIDE, R, C = 20e-6, 400e6, 16, 12e3, 50e-12


def second_order():
    k = ICP * KVCO / (DIVIDE * C)
    tau = R * C
    unity = math.sqrt((k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * k**2)) / 2)
    natural = math.sqrt(k)
    zeta = tau * natural / 2
    a = 1 + 2 * zeta**2
    bandwidth = natural * math.sqrt(a + math.sqrt(a**2 + 1))
    return unity / (2 * math.pi), math.degrees(math.atan(unity * tau)), bandwidth / (2 * math.pi)


def test_second_order_loop_matches_its_closed_form():
    unity, margin, bandwidth = second_order()
    found = loop_response(ICP, KVCO, series_rc(R, C), DIVIDE, 0.0)
    assert found["unity_hz"] == pytest.approx(unity, rel=1e-6)
    assert found["pm_deg"] == pytest.approx(margin, abs=1e-4)
    assert found["bw_hz"] == pytest.approx(bandwidth, rel=1e-6)


def test_delay_takes_its_phase_at_the_unity_gain_frequency():
    unity, margin, _ = second_order()
    delay = 10e-9
    found = loop_response(ICP, KVCO, series_rc(R, C), DIVIDE, delay)
    assert found["unity_hz"] == pytest.approx(unity, rel=1e-6)
    assert found["pm_deg"] == pytest.approx(margin - math.degrees(2 * math.pi * unity * delay), abs=1e-4)


def test_gain_scales_the_unity_gain_frequency_the_right_way():
    low = loop_response(ICP, KVCO, series_rc(R, C), DIVIDE, 0.0)
    high = loop_response(2 * ICP, KVCO, series_rc(R, C), DIVIDE, 0.0)
    assert high["unity_hz"] > 1.8 * low["unity_hz"]
    assert high["pm_deg"] > low["pm_deg"]


def test_nominal_third_order_loop_gives_the_planned_figures():
    # Worked by hand for the plan: 1.09 MHz, 1.82 MHz and 62 degrees
    found = figures(20e-6, 360e6, 16e3, 60e-12, 1e-12, 10e3, 1e-12, 16, 10e-9)
    assert found["unity_hz"] == pytest.approx(1.09e6, rel=0.01)
    assert found["bw_hz"] == pytest.approx(1.82e6, rel=0.01)
    assert found["pm_deg"] == pytest.approx(62, abs=0.5)


def test_third_order_filter_reduces_to_its_parts():
    s = 2j * np.pi * np.array([1e3, 1e5, 1e7])
    # Small C2 and C3 leave R1 in series with C1
    z = filter_impedance(s, 16e3, 60e-12, 1e-20, 1.0, 1e-20)
    assert np.allclose(z, 16e3 + 1 / (s * 60e-12), rtol=1e-6)
    # At low frequency every capacitor integrates the current
    s = 2j * np.pi * 10.0
    z = filter_impedance(s, 16e3, 60e-12, 1e-12, 10e3, 1e-12)
    assert z == pytest.approx(1 / (s * 62e-12), rel=1e-4)


def test_gain_product_and_its_nominal():
    assert gain_product(20e-6, 16e3, 360e6) == pytest.approx(NOMINAL_GAIN)
    assert gain_product(10e-6, 16e3, 360e6) / NOMINAL_GAIN == pytest.approx(0.5)


@pytest.mark.parametrize("icp, kvco, delay", [(-20e-6, 360e6, 0), (20e-6, 0, 0), (20e-6, 360e6, -1e-9),
                                              (float("nan"), 360e6, 0)])
def test_bad_loop_values_fail(icp, kvco, delay):
    with pytest.raises(ValueError):
        loop_response(icp, kvco, series_rc(R, C), DIVIDE, delay)


def test_a_loop_that_never_crosses_unity_in_range_fails():
    with pytest.raises(ValueError):
        loop_response(ICP, KVCO, series_rc(R, C), DIVIDE, 0.0, low=1e8, high=1e9)
