# ----------------------------------------------------------------------
# test_model_run.py    Short Verilator and Icarus runs of the loop model
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bundl.loop_model import (BANDS, ModelError, build, edges, paired_errors, pchip, phase_step_response,
                              read_params, ring_curve, run, voltage_for)
from bundl.phase import step_response

CASES = Path(__file__).parent / "cases"
CASE = CASES / "model_tt.txt"
ROOT = Path(__file__).resolve().parent.parent


def lock_point(values):
    """Band nearest 800 MHz at vmid and its vctrl for 800 MHz, as the model bench picks them."""
    middle = values["vdd"] / 2
    band = min(range(BANDS), key=lambda b: abs(pchip(*ring_curve(values, b), middle)[0] - 800e6))
    volts, hertz = ring_curve(values, band)
    return band, voltage_for(volts, hertz, 800e6, volts[0], volts[-1])


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, so the model can't run")
    folder = tmp_path_factory.mktemp("model")
    return build(folder), folder


def test_loop_settles_after_a_one_nanosecond_step(bench):
    binary, folder = bench
    band, volts = lock_point(read_params(CASE))
    times, errors = phase_step_response(CASE, band, volts, 21e-9, 1e-9, 250, preset_frequency_hz=800e6,
                                        folder=folder, binary=binary)
    assert errors[0] == pytest.approx(1e-9, abs=5e-12)
    assert np.all(np.diff(times) == pytest.approx(20e-9, abs=1e-15))
    final = float(np.mean(errors[-20:]))
    assert abs(final) < 50e-12
    assert np.ptp(errors[-20:]) < 2e-12
    peak, settled = step_response(errors - final, errors[0] - final)
    assert 1.0 <= peak < 1.6
    assert settled is not None and 20 < settled < 150


def test_late_step_of_the_other_sign(bench):
    binary, folder = bench
    band, volts = lock_point(read_params(CASE))
    _, errors = phase_step_response(CASE, band, volts, 19e-9, -1e-9, 150, preset_frequency_hz=800e6,
                                    folder=folder, binary=binary)
    assert errors[0] == pytest.approx(-1e-9, abs=5e-12)
    assert abs(np.mean(errors[-20:])) < 50e-12


def test_relock_after_a_short_standby(bench):
    binary, folder = bench
    band, volts = lock_point(read_params(CASE))
    lines = run(binary, CASE.resolve(), ["+mode=relock", f"+band={band}", f"+vctrl={volts:.6f}", "+lock_us=6",
                                         "+standby_us=20", "+after_us=3.5"], folder / "relock.log")
    references, divided, marks = edges(lines)
    assert {"entry", "exit", "release"} <= set(marks)
    assert marks["exit"] - marks["entry"] == pytest.approx(20e-6 + 4 * 20e-9, abs=0.2e-9)
    after = references[references > marks["release"]]
    _, errors = paired_errors(after, divided[divided > marks["release"] - 10e-9])
    assert np.max(np.abs(errors[-10:])) < 50e-12


def test_garbled_parameters_stop_the_model(bench, tmp_path):
    binary, _ = bench
    path = tmp_path / "garbled.txt"
    path.write_text(CASE.read_text().replace("\nc3 ", "\nc3 1e-12x #", 1))
    with pytest.raises(ModelError):
        run(binary, path, ["+mode=step"], tmp_path / "garbled.log")
    with pytest.raises(ModelError):
        run(binary, tmp_path / "absent.txt", ["+mode=step"], tmp_path / "absent.log")


def test_icarus_compiles_the_model(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    sources = [ROOT / "rtl" / "bundl_fd_gate.sv", ROOT / "model" / "bundl_model.sv", ROOT / "model" / "model_bench.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), *map(str, sources)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_release_off_a_reference_edge_keeps_the_step(bench):
    binary, folder = bench
    band, volts = lock_point(read_params(CASE))
    times, errors = phase_step_response(CASE, band, volts, 21.3e-9, 1e-9, 20, preset_frequency_hz=800e6,
                                        folder=folder, binary=binary)
    # DN runs alone for the 0.3 ns from the release to the reference edge, which delays the edge a little
    assert errors[0] == pytest.approx(1e-9, abs=30e-12)
    assert times[0] == pytest.approx(80e-9, abs=1e-15)
