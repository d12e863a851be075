# ----------------------------------------------------------------------
# test_startup_bench.py    Tests of the start-up bench's measurement
# ----------------------------------------------------------------------
# The bench's own control section runs on a small ring of kit devices at
# the typical corner, whose frequency must agree with a long fixed-step
# run, and on the same ring starved below threshold, which must score 0.

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "startup.spice"
CASE = Path(__file__).parent / "cases" / "ring_slow.spice"

MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice",
          "rescap/res_typical__cap_typical.spice"]
SETTINGS = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(root) / "sky130A" / "libs.tech" / "combined"
    for name in MODELS:
        if not (library / name).is_file():
            pytest.fail(f"{library / name} is missing")
    switches = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return "\n".join(switches + [f".include {library / name}" for name in MODELS]) + "\n.temp 27\n.param vdd=1.8\n"


def run(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the bench's measurement can't run")
    (folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def bench_control(controls):
    """The bench's control section for band 0 at the given control voltages."""
    text = BENCH.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    control, bands = re.subn(r"(?m)^set bands\s*=.*$", "set bands    = ( 0 )", control)
    control, lists = re.subn(r"(?m)^set controls\s*=.*$", "set controls = ( %s )" % controls, control)
    assert bands == 1 and lists == 1, "the bench no longer sets its bands and control voltages"
    return control


def bench_run(folder, controls):
    title, body = CASE.read_text().split("\n", 1)
    log = run(folder, "\n".join([title, models(), body, bench_control(controls), ".end", ""]))
    assert not re.search(r"(?im)^\s*(error|.*failed!)", log), log[-2000:]
    figures = re.findall(r"(?m)^slowest_start_mhz = (\S+)\s*$", log)
    assert len(figures) == 1, log[-2000:]
    rows = [line.split() for line in (folder / "startup_table.txt").read_text().splitlines()
            if not line.startswith("#")]
    return float(figures[0]), [(row[0], float(row[1]), float(row[2])) for row in rows]


def reference_frequency(folder, vctrl, guess):
    """Mean frequency over ten cycles from the fifth rise, at 400 steps a cycle."""
    title, body = CASE.read_text().split("\n", 1)
    step, stop = 1 / (400 * guess), 1e-9 + 17 / guess
    control = (".control\nalter vctrl dc = %g\ntran %g %g 0 %g\nwrdata reference.txt v(ck)\n.endc\n"
               % (vctrl, step, stop, step))
    run(folder, "\n".join([title, models(), body, control, ".end", ""]))
    time, volts = np.loadtxt(folder / "reference.txt", usecols=(0, 1), unpack=True)
    above = volts > 0.9
    index = np.flatnonzero(~above[:-1] & above[1:])
    rises = time[index] + (0.9 - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])
    assert len(rises) >= 15, "the reference run holds too few cycles"
    return 10 / (rises[14] - rises[4])


def test_bench_measures_small_ring(tmp_path):
    # Near 260 MHz, four rises in the bench's window
    slowest, rows = bench_run(tmp_path, "1.8 1.2")
    assert [(band, volts) for band, volts, _ in rows] == [("0", 1.8), ("0", 1.2)]
    for _, volts, freq in rows:
        assert 2.0e8 < freq < 4.0e8
        assert freq == pytest.approx(reference_frequency(tmp_path, volts, freq), rel=0.01)
    assert slowest == pytest.approx(min(freq for *_, freq in rows) / 1e6, rel=1e-3)


@pytest.mark.parametrize("controls", ["0.2 1.8", "1.8 0.2"])
def test_stalled_start_scores_zero_first_or_last(tmp_path, controls):
    # At 0.2 V the starving devices are far below threshold, so no edge
    # reaches the window
    slowest, rows = bench_run(tmp_path, controls)
    frequencies = {volts: freq for _, volts, freq in rows}
    assert frequencies[0.2] == 0 and frequencies[1.8] > 2.0e8
    assert slowest == 0
