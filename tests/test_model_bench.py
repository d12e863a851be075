# ----------------------------------------------------------------------
# test_model_bench.py    Measurement steps of the model bench
# ----------------------------------------------------------------------

import numpy as np
import pytest

from bundl.blocks import close_root, divider_counts, fit_filter, merge_points, scaled_curves, worst_leak
from bundl.core_deck import F_OUT, BenchError
from bundl.loop_equations import filter_impedance
from bundl.model_bench import cold_figures, parameter_order, relock_error, worst_error

T = 20e-9


@pytest.mark.parametrize("errors, index, value", [
    ([10e-12, -30e-12, 20e-12], 1, -30e-12),
    ([20e-12, -30e-12, 10e-12], 1, -30e-12),
    ([-10e-12, 30e-12, -20e-12], 1, 30e-12),
    ([5e-12, 7e-12], 1, 7e-12),
    ([7e-12, 5e-12], 0, 7e-12),
])
def test_worst_error_takes_the_largest_magnitude_with_its_sign(errors, index, value):
    assert worst_error(errors) == (index, pytest.approx(value))


def test_worst_error_of_nothing_fails():
    with pytest.raises(BenchError):
        worst_error([])


def test_worst_leak_in_both_orders():
    assert worst_leak({"vmid_off": 1e-9, "vmid_on": -3e-9}) == -3e-9
    assert worst_leak({"vmid_on": -3e-9, "vmid_off": 1e-9}) == -3e-9
    assert worst_leak({"vmid_off": 4e-9, "vmid_on": -3e-9}) == 4e-9
    with pytest.raises(BenchError):
        worst_leak({})


def relock_lines(profile, exit_time=1000e-6, release_after=2):
    """Bench output of a relock run whose phase error follows profile(time after the exit)."""
    lines = [f"mark exit {exit_time * 1e9:.6f}", f"mark release {(exit_time + release_after * T) * 1e9:.6f}"]
    for k in range(release_after, 200):
        reference = exit_time + k * T
        lines.append(f"ref - {reference * 1e9:.6f}")
        lines.append(f"div - {(reference + profile(k * T)) * 1e9:.6f}")
    return lines


def test_relock_error_takes_the_worst_cycle_near_3_us():
    def profile(after):
        error = 50e-12 + 400e-12 * np.exp(-after / 1e-6)
        if abs(after - 3.04e-6) < 1e-9:
            error += 30e-12
        return error
    value, when, shift = relock_error(relock_lines(profile), locked_error=50e-12)
    assert when == pytest.approx(3.04e-6, abs=1e-12)
    assert value == pytest.approx(50e-12 + 400e-12 * np.exp(-3.04) + 30e-12, rel=1e-6)
    assert shift == pytest.approx(value - 50e-12, rel=1e-6)


def test_relock_error_keeps_a_negative_worst_in_either_place():
    for worst_at in (2.92e-6, 3.06e-6):
        def profile(after):
            return -120e-12 if abs(after - worst_at) < 1e-9 else 40e-12
        value, when, shift = relock_error(relock_lines(profile), locked_error=40e-12)
        assert value == pytest.approx(-120e-12)
        assert shift == pytest.approx(-160e-12)
        assert when == pytest.approx(worst_at, abs=1e-12)


def test_relock_error_ignores_cycles_far_from_3_us():
    def profile(after):
        return 900e-12 if after < 2.5e-6 or after > 3.5e-6 else 10e-12
    value, _, _ = relock_error(relock_lines(profile), locked_error=0.0)
    assert value == pytest.approx(10e-12)


def test_relock_error_without_marks_or_cycles_fails():
    lines = [line for line in relock_lines(lambda after: 0.0) if not line.startswith("mark exit")]
    with pytest.raises(BenchError, match="exit"):
        relock_error(lines, 0.0)
    short = [line for line in relock_lines(lambda after: 0.0) if not line.startswith(("ref", "div"))]
    with pytest.raises(Exception):
        relock_error(short, 0.0)


def test_filter_fit_recovers_the_elements():
    elements = {"r1": 16.3e3, "c1": 61e-12, "c2": 1.1e-12, "r2": 9.7e3, "c3": 1.05e-12}
    frequency = np.logspace(4, 8, 41)
    s = 2j * np.pi * frequency
    # Node voltages for 1 A into cp
    z1 = elements["r1"] + 1 / (s * elements["c1"])
    z3 = elements["r2"] + 1 / (s * elements["c3"])
    p = 1 / (s * elements["c2"] + 1 / z1 + 1 / z3)
    c1_node = p / (s * elements["c1"] * z1)
    out = p / (s * elements["c3"] * z3)
    assert np.allclose(out, filter_impedance(s, *elements.values()))
    values, worst = fit_filter(frequency, p, c1_node, out)
    for name, value in elements.items():
        assert values[name] == pytest.approx(value, rel=1e-6)
    assert worst < 1e-6


def test_filter_fit_fails_on_a_swapped_node():
    frequency = np.logspace(4, 8, 41)
    s = 2j * np.pi * frequency
    z1 = 16e3 + 1 / (s * 60e-12)
    z3 = 10e3 + 1 / (s * 1e-12)
    p = 1 / (s * 1e-12 + 1 / z1 + 1 / z3)
    c1_node = p / (s * 60e-12 * z1)
    out = p / (s * 1e-12 * z3)
    with pytest.raises(BenchError):
        fit_filter(frequency, p, -c1_node, out)


def test_divider_counts_from_synthetic_edges():
    period = 1.25e-9
    rises = 0.4e-9 + period * np.arange(60)
    release = 10.0e-9
    retime = rises[rises > release][0]
    q_falls = np.array([retime + 3 * period + 0.35e-9])
    i_rises = np.array([retime + 15 * period + 0.42e-9])
    found, first_edge = divider_counts(rises, release, q_falls, i_rises)
    assert found["div_first"] == 3
    assert found["div_delay_q"] == pytest.approx(0.35e-9)
    assert found["div_delay_i"] == pytest.approx(0.42e-9)
    assert first_edge == pytest.approx(i_rises[0] - release)


def test_divider_counts_keep_delays_positive_when_div_i_is_quicker():
    period = 1.25e-9
    rises = period * np.arange(60)
    retime = 10 * period
    q_falls = np.array([retime + 3 * period + 0.05e-9])
    i_rises = np.array([retime + 15 * period + 0.01e-9 - 0.05e-9])
    found, _ = divider_counts(rises, retime - 0.1e-9, q_falls, i_rises)
    assert found["div_first"] == 2
    assert found["div_delay_i"] > 0 and found["div_delay_q"] > 0


def test_divider_without_edges_fails():
    with pytest.raises(BenchError):
        divider_counts(np.arange(60) * 1.25e-9, 10e-9, np.array([]), np.array([]))


def test_parameter_order_puts_scalars_pumps_then_bands():
    names = ["ring_f_1_0", "pd_up_1", "r1", "ring_points_0", "ring_v_0_2", "pump_v_0", "ring_v_0_10"]
    ordered = sorted(names, key=parameter_order)
    assert ordered[0] == "r1"
    assert ordered.index("pump_v_0") < ordered.index("pd_up_1") < ordered.index("ring_points_0")
    assert ordered.index("ring_v_0_2") < ordered.index("ring_v_0_10") < ordered.index("ring_f_1_0")


def cold_lines(lock_at, error):
    lines = ["mark reset 62.000000"]
    if lock_at is not None:
        lines.append(f"mark lock {lock_at * 1e9:.6f}")
    for k in range(1, 700):
        lines += [f"ref - {k * T * 1e9:.6f}", f"div - {(k * T + error(k * T)) * 1e9:.6f}"]
    return lines


def test_cold_figures_time_the_lock_from_the_reset_release():
    found = cold_figures(cold_lines(8.02e-6, lambda t: 30e-12 if t > 10e-6 else 2e-9 * np.sin(t / 1e-6)))
    assert found["cold_lock_us"] == pytest.approx(7.958)
    assert found["cold_error_ps"] == pytest.approx(30)


def test_cold_figures_without_a_lock_give_no_figure():
    assert cold_figures(cold_lines(None, lambda t: 0.0)) == {}
    with pytest.raises(BenchError):
        cold_figures([line for line in cold_lines(8e-6, lambda t: 0.0) if "reset" not in line])


# ----------------------------------------------------------------------
# Ring curves
# ----------------------------------------------------------------------
VOLTS = np.array([0.3, 0.6, 0.86, 0.9, 0.94, 1.2, 1.5])
LOCK = np.array([620e6, 690e6, 785e6, 800e6, 815e6, 880e6, 960e6])
AT_MIDDLE = np.array([1135e6, 1040e6, 905e6, 800e6, 725e6, 660e6, 600e6, 560e6])


def test_scaled_curves_pass_through_each_band_at_vmid():
    curves = scaled_curves(VOLTS, LOCK, 3, AT_MIDDLE)
    assert sorted(curves) == list(range(8))
    for band, (volts, hertz) in curves.items():
        assert np.array_equal(volts, VOLTS)
        assert hertz[3] == pytest.approx(AT_MIDDLE[band], rel=1e-12)
        assert hertz / LOCK == pytest.approx(np.full(len(VOLTS), AT_MIDDLE[band] / 800e6), rel=1e-12)
    assert np.array_equal(curves[3][1], LOCK)


def test_scaled_curves_follow_the_lock_band_not_its_neighbour():
    at_middle = np.array([1135e6, 1040e6, 905e6, 880e6, 800e6, 660e6, 600e6, 560e6])
    curves = scaled_curves(VOLTS, LOCK, 4, at_middle)
    assert np.array_equal(curves[4][1], LOCK)
    assert curves[3][1][3] == pytest.approx(880e6)
    assert curves[3][1][0] == pytest.approx(620e6 * 1.1)


def test_scaled_curves_without_every_band_fail():
    with pytest.raises(BenchError):
        scaled_curves(VOLTS, LOCK, 3, AT_MIDDLE[:7])
    with pytest.raises(BenchError):
        scaled_curves(VOLTS, LOCK, 3, np.where(np.arange(8) == 5, 0.0, AT_MIDDLE))


def test_merge_points_sorts_and_drops_near_duplicates_in_either_order():
    for first, second in (((VOLTS[:3], LOCK[:3]), (VOLTS[3:], LOCK[3:])),
                          ((VOLTS[3:], LOCK[3:]), (VOLTS[:3], LOCK[:3]))):
        volts, hertz = merge_points(*first, *second)
        assert np.array_equal(volts, VOLTS) and np.array_equal(hertz, LOCK)
    volts, hertz = merge_points([0.9], [800e6], [0.905, 1.2], [802e6, 880e6])
    assert list(volts) == [0.9, 1.2] and list(hertz) == [800e6, 880e6]


def test_close_root_finds_800_mhz_on_either_slope_sign_of_the_curvature():
    for curvature in (-2e8, 2e8):
        fit = np.array([curvature, 370e6, 800e6 - 370e6 * 0.912 - curvature * 0.912 ** 2])
        root = close_root(fit, 0.9, 0.04)
        assert np.polyval(fit, root) == pytest.approx(F_OUT, rel=1e-12)
        assert root == pytest.approx(0.912, abs=2e-3)


def test_close_root_out_of_span_fails():
    fit = np.array([0.0, 370e6, 800e6 - 370e6 * 1.0])
    assert close_root(fit, 0.97, 0.04) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        close_root(fit, 0.9, 0.04)
