# ----------------------------------------------------------------------
# test_pullin_bench.py    Tests of the pull-in bench's own measurements
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bundl.core_deck import T_REF, BenchError
from bundl.loop_model import ModelError, read_params
from bundl.pullin_bench import (FIRST_EDGE, RELEASE_EDGE, RELEASE_LEAD, cycle_charges, fd_events, fd_pattern,
                                fd_table, first_edge_after_release, first_run, fitted_ring, fitted_voltage, lock_cycle,
                                model_arguments, model_cycles, model_voltage, nearest_errors, options, path_fit,
                                pullin_deck, pullin_figures, release_cycles, ring_start, runs_of, sample_times,
                                sides, start_step, transistor_cycles)

CASES = Path(__file__).parent / "cases"

# Both slip cases: reference from 40 ns, div_i every 21 ns from 68 ns,
# q2 low at the falls of 70 and 90 ns, the FD down at 70 ns only
SLIP_ERRORS_NS = [np.nan, 8, 9, 10, -10, -9, -8, -7, -6, -5, -4, -3]


def check_slip_case(errors, samples):
    assert errors * 1e9 == pytest.approx(SLIP_ERRORS_NS, abs=0.02, nan_ok=True)
    assert fd_pattern(samples["q2"], samples["fd_on"], samples["fd_up"]) == ".Do........."
    found = pullin_figures(errors, samples)
    assert found["q2_low_cycles"] == 2 and found["slips"] == 1
    assert found["fd_cycles"] == 1 and found["fd_down_cycles"] == 1 and found["fd_up_cycles"] == 0
    assert found["fd_first_cycle"] == found["fd_last_cycle"] == 1
    assert found["start_phase_ns"] == pytest.approx(8.0, abs=0.02)
    assert found["peak_phase_ns"] == pytest.approx(10.0, abs=0.02)
    assert "lock_cycle" not in found and "q2_lock_cycle" not in found


# ----------------------------------------------------------------------
# Readers on the slip cases
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def probe_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the transistor reader can't be tested")
    folder = tmp_path_factory.mktemp("pullin_probe")
    shutil.copy(CASES / "pullin_probe.spice", folder)
    subprocess.run(["ngspice", "-b", "pullin_probe.spice"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder / "pullin_probe.raw"


def test_transistor_reader_on_the_probe_deck(probe_raw):
    errors, samples = transistor_cycles(probe_raw, 1.8, 12)
    check_slip_case(errors, samples)
    assert samples["vctrl"][0] == pytest.approx(0.8 + 0.1 * 50 / 300, abs=1e-4)


def test_transistor_reader_needs_the_whole_run(probe_raw):
    with pytest.raises(BenchError):
        transistor_cycles(probe_raw, 1.8, 13)


def test_model_reader_on_the_same_slip():
    lines = (CASES / "pullin_model_slip.txt").read_text().splitlines()
    errors, samples = model_cycles(lines, "model.log", 12)
    check_slip_case(errors, samples)
    assert samples["vctrl"][1] == pytest.approx(0.823333)


def test_model_reader_without_release_or_samples_fails():
    lines = (CASES / "pullin_model_slip.txt").read_text().splitlines()
    with pytest.raises(ModelError):
        model_cycles([line for line in lines if not line.startswith("mark release")], "model.log", 12)
    with pytest.raises(ModelError):
        model_cycles([line for line in lines if not line.startswith("fd ")], "model.log", 12)
    with pytest.raises(ModelError):
        model_cycles(lines, "model.log", 14)


def test_fd_table_reads_the_sample_lines_only():
    lines = ["ref - 60.000000", "fd - 50.000000 1 0 0 0.767899", "div - 60.1", "fd - 70.000000 0 1 1 0.768"]
    table = fd_table(lines, "model.log")
    assert table.shape == (2, 5)
    assert table[1] == pytest.approx([70.0, 0, 1, 1, 0.768])


def test_garbled_or_missing_fd_lines_fail():
    with pytest.raises(ModelError):
        fd_table(["ref - 60.0"], "model.log")
    with pytest.raises(ModelError):
        fd_table(["fd - 50.0 1 0 0 0.7", "fd - 70.0 1 0"], "model.log")
    with pytest.raises(ModelError):
        fd_table(["fd - 50.0 1 x 0 0.7"], "model.log")


# ----------------------------------------------------------------------
# Reference cycles and phase
# ----------------------------------------------------------------------

def test_cycles_start_at_the_release_edge():
    rises = 20e-9 * np.arange(1, 30)
    cycles = release_cycles(rises)
    assert cycles[0] == pytest.approx(RELEASE_EDGE)
    assert len(cycles) == 28


def test_a_missing_release_edge_or_reference_edge_fails():
    rises = 20e-9 * np.arange(1, 30)
    with pytest.raises(ValueError):
        release_cycles(rises + 7e-9)
    with pytest.raises(ValueError):
        release_cycles(np.delete(rises, 10))


def test_edges_before_the_first_div_edge_have_no_phase():
    rises = 40e-9 + T_REF * np.arange(8)
    divided = 72e-9 + T_REF * np.arange(7)
    errors = nearest_errors(rises, divided)
    assert np.isnan(errors[:2]).all()
    assert errors[2:] == pytest.approx(np.full(6, -8e-9))


def test_errors_of_a_fast_ring_wrap_the_other_way():
    rises = 40e-9 + T_REF * np.arange(30)
    divided = 40e-9 + T_REF * 0.95 * np.arange(32)
    errors = nearest_errors(rises, divided)
    assert errors[5] == pytest.approx(-0.25 * T_REF)
    assert errors[10] == pytest.approx(0.45 * T_REF)


def test_a_missing_div_edge_fails():
    rises = 40e-9 + T_REF * np.arange(20)
    divided = np.delete(rises + 1e-9, [8, 9])
    with pytest.raises(ValueError):
        nearest_errors(rises, divided)
    with pytest.raises(ValueError):
        nearest_errors(rises, rises[:1])


def test_each_cycle_is_sampled_on_its_own_falling_edge():
    rises = 40e-9 + T_REF * np.arange(10)
    falls = np.concatenate([[30e-9], rises + T_REF / 2])
    assert sample_times(rises, falls) == pytest.approx(rises + T_REF / 2)
    with pytest.raises(ValueError):
        sample_times(rises, np.delete(rises + T_REF / 2, 4))
    with pytest.raises(ValueError):
        sample_times(rises, rises[:-1] + T_REF / 2)


# ----------------------------------------------------------------------
# FD events
# ----------------------------------------------------------------------

def test_runs_of_flags():
    assert runs_of([0, 1, 1, 0, 1, 0, 0, 1]) == [(1, 2), (4, 1), (7, 1)]
    assert runs_of([]) == [] and runs_of([0, 0]) == []


def test_new_fd_slip_with_a_dwell_cycle():
    q2 = np.ones(40, dtype=bool)
    q2[7:20] = False
    fd_on = np.zeros(40, dtype=bool)
    fd_on[[7, 8, 9, 10, 18]] = True
    fd_up = np.ones(40, dtype=bool)
    found = fd_events(q2, fd_on, fd_up)
    assert found == {"q2_low_cycles": 13, "slips": 1, "fd_cycles": 5, "fd_up_cycles": 5, "fd_down_cycles": 0,
                     "fd_bursts": 2, "fd_first_cycle": 7, "fd_last_cycle": 18}
    assert fd_pattern(q2, fd_on, fd_up)[5:21] == "..UUUUoooooooUo."


def test_old_fd_pumps_every_cycle_of_two_slips():
    q2 = np.ones(30, dtype=bool)
    q2[3:9] = q2[15:19] = False
    fd_on = ~q2
    fd_up = np.zeros(30, dtype=bool)
    fd_up[15:] = True
    found = fd_events(q2, fd_on, fd_up)
    assert found["slips"] == 2 and found["fd_bursts"] == 2
    assert found["fd_cycles"] == 10 and found["fd_down_cycles"] == 6 and found["fd_up_cycles"] == 4


def test_fd_events_of_a_silent_run_and_of_unequal_samples():
    found = fd_events(np.ones(10, bool), np.zeros(10, bool), np.zeros(10, bool))
    assert found["fd_cycles"] == 0 and found["slips"] == 0 and found["fd_first_cycle"] == -1
    with pytest.raises(ValueError):
        fd_events(np.ones(10, bool), np.zeros(9, bool), np.zeros(10, bool))


# ----------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------

def test_lock_is_the_first_cycle_of_a_long_enough_quiet_run():
    errors = np.full(200, 50e-12)
    errors[:2] = np.nan
    errors[2:30] = 3e-9
    q2 = np.ones(200, dtype=bool)
    assert lock_cycle(errors, q2, band=250e-12, hold=64) == 30


def test_a_short_quiet_run_before_an_excursion_is_not_lock():
    errors = np.full(200, 50e-12)
    errors[:10] = 3e-9
    errors[50] = 400e-12
    q2 = np.ones(200, dtype=bool)
    assert lock_cycle(errors, q2, band=250e-12, hold=64) == 51
    errors[50], errors[150] = 50e-12, 400e-12
    assert lock_cycle(errors, q2, band=250e-12, hold=64) == 10


def test_q2_low_or_no_phase_breaks_the_run():
    errors = np.zeros(150)
    q2 = np.ones(150, dtype=bool)
    q2[20] = False
    assert lock_cycle(errors, q2, band=250e-12, hold=64) == 21
    q2[20] = True
    errors[40] = np.nan
    assert lock_cycle(errors, q2, band=250e-12, hold=64) == 41


def test_no_lock_before_the_end_gives_none():
    errors = np.zeros(100)
    q2 = np.ones(100, dtype=bool)
    q2[40] = False
    assert lock_cycle(errors, q2, band=250e-12, hold=64) is None


def test_first_run_leaves_its_input_alone():
    good = np.ones(120, dtype=bool)
    good[[5, 30]] = False
    copy = good.copy()
    assert first_run(good, hold=64) == 31
    assert (good == copy).all()
    assert first_run(good[::-1], hold=64) == 0
    assert first_run(good[:90], hold=64) is None
    with pytest.raises(ValueError):
        first_run(good, hold=0)
    with pytest.raises(ValueError):
        first_run(np.ones((2, 64), dtype=bool))


def test_garbled_lock_input_fails():
    with pytest.raises(ValueError):
        lock_cycle(np.zeros(10), np.ones(9, dtype=bool))
    with pytest.raises(ValueError):
        lock_cycle(np.array([0.0, np.inf]), np.ones(2, dtype=bool))
    with pytest.raises(ValueError):
        lock_cycle(np.zeros(10), np.ones(10, dtype=bool), band=-1e-12)


def test_figures_count_lock_from_the_release_edge():
    errors = np.zeros(150)
    errors[0] = np.nan
    errors[5:15] = 6e-9
    errors[15:40] = 400e-12
    q2 = np.abs(np.nan_to_num(errors)) < 5e-9
    fd_on = np.zeros(150, dtype=bool)
    fd_on[5:9] = True
    found = pullin_figures(errors, {"q2": q2, "fd_on": fd_on, "fd_up": fd_on})
    assert found["fd_cycles"] == 4 and found["q2_low_cycles"] == 10
    assert found["q2_lock_cycle"] == 15 and found["lock_cycle"] == 40
    assert found["lock_us"] == pytest.approx(40 * T_REF * 1e6)
    assert found["start_phase_ns"] == pytest.approx(0.0)


# ----------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------

def test_start_phase_lies_on_the_side_the_error_drives_it_to():
    assert start_step(-1.5) > 0 > start_step(1.5)


def test_first_edge_goes_to_a_reference_edge_the_divider_can_reach():
    assert first_edge_after_release(8e-9, 20e-9) == pytest.approx(FIRST_EDGE + 8e-9)
    assert first_edge_after_release(-8e-9, 20e-9) == pytest.approx(FIRST_EDGE - 8e-9 + T_REF)
    # The first div_i edge lands `step` off a reference edge either way
    for step in (-8e-9, 8e-9):
        rise = RELEASE_EDGE - RELEASE_LEAD + first_edge_after_release(step, 20e-9)
        assert (rise - step) / T_REF == pytest.approx(round((rise - step) / T_REF))


def test_model_arguments_release_before_the_edge():
    words = model_arguments(3, 0.8483, 29e-9, 240)
    assert "+first_edge=29.000000" in words and "+release_delay=-1.000000" in words and "+cycles=241" in words


# ----------------------------------------------------------------------
# Fitted ring
# ----------------------------------------------------------------------

RING = {"f_fit": 800e6, "k1_fit": 380e6, "k2_fit": 80e6, "v_fit": 0.89, "t_start": 15e-9}


def test_fitted_voltage_solves_the_quadratic_on_either_side():
    for frequency in (788e6, 812e6):
        dv = fitted_voltage(RING, frequency) - RING["v_fit"]
        assert RING["f_fit"] + RING["k1_fit"] * dv + RING["k2_fit"] * dv ** 2 == pytest.approx(frequency, rel=1e-12)
        assert abs(dv) < 0.1
    assert fitted_voltage(dict(RING, k2_fit=0.0), 838e6) == pytest.approx(0.99)
    with pytest.raises(BenchError):
        fitted_voltage(dict(RING, k2_fit=-1e9), 900e6)


def test_path_fit_follows_the_model_curve_of_the_case():
    values = read_params(CASES / "model_tt.txt")
    lock = model_voltage(values, 3, 800e6, 0.88)
    start = model_voltage(values, 3, 788e6, lock)
    fit, error = path_fit(values, 3, start, lock)
    ring = fitted_ring(fit, lock)
    assert ring["f_fit"] == pytest.approx(800e6, rel=1e-4)
    assert fitted_voltage(ring, 788e6) == pytest.approx(start, abs=1e-3)
    assert error < 0.5e6
    with pytest.raises(BenchError):
        model_voltage(values, 3, 2e9, lock)


def test_ring_start_puts_the_first_rise_seven_eighths_of_a_cycle_on():
    assert ring_start(39e-9, 29e-9, 800e6) == pytest.approx(68e-9 - 17.5e-9)


def test_deck_releases_before_the_edge_and_saves_the_fd():
    corner = SimpleNamespace(vdd=1.8, header=Path("header.spice"), netlist=Path("cells.spice"), root=Path("."))
    deck = pullin_deck(corner, "pullin_below_1p5", 0.85, dict(RING, t_start=50e-9), 10)
    assert "i(vfdp)" in deck and "vfdp     fd_det  fd  0" in deck
    assert "PULSE(0 1.8 1.990000e-08" in deck
    assert "PWL(0 1.8 3.895000e-08 1.8 3.905000e-08 0)" in deck
    assert ".ic v(vctrl)=0.850000 v(cp)=0.850000" in deck
    assert "t_start=5e-08" in deck


def test_deck_drives_the_detector_from_the_co_simulated_gate():
    corner = SimpleNamespace(vdd=1.8, header=Path("header.spice"), netlist=Path("cells.spice"), root=Path("."))
    deck = pullin_deck(corner, "pullin_above_4p0", 0.9, dict(RING, t_start=50e-9), 10)
    assert "pump_en fd_en ib_pump ib_ota vctrl cp fd_det q1 q2 q3  detector\n" in deck
    assert 'simulation="ivlng" sim_args=["fd_gate.vvp"] delay=100e-12' in deck
    assert "xgate    vdd 0 ref_in rst_n pump_en q1 q2 q3 fd_gate  fd_gate_behav" in deck
    assert "rfden    fd_gate  fd_en  200" in deck
    stand_in = pullin_deck(corner, "pullin_above_4p0", 0.9, dict(RING, t_start=50e-9), 10, "detector_behav")
    assert "q1 q2 q3  detector_behav\n" in stand_in


def test_cycle_charges_clip_the_last_cycle():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where((t > 20e-9) & (t <= 40e-9), -80e-6, 0.0)
    charges = cycle_charges(t, current, np.array([0, 20e-9, 40e-9, 60e-9, 120e-9]))
    assert charges == pytest.approx([0, -1.6e-12, 0, 0], abs=5e-15)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_sides_by_sign_and_size():
    assert sides([], "tt") == {"below_4p0": -4.0, "below_1p5": -1.5, "above_1p5": 1.5, "above_4p0": 4.0}
    assert sides([], "slow") == sides([], "fast") == {"below_4p0": -4.0, "above_4p0": 4.0}
    assert sides(["-5", "-3"], "slow_cold") == {"below_5p0": -5.0, "below_3p0": -3.0}
    for words in (["-5", "-5"], ["0"], ["five"]):
        with pytest.raises(BenchError):
            sides(words, "tt")
    with pytest.raises(BenchError):
        sides([], "slow_cold")


def test_options_take_negative_starts_and_a_cycle_count():
    found = options(["--cycles", "200", "-4"])
    assert found.cycles == 200 and found.starts == ["-4"] and found.detector == "detector"
    assert options([]).cycles == 300
    with pytest.raises(BenchError):
        options(["--cycles", "10"])
