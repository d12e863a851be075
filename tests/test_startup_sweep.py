# ----------------------------------------------------------------------
# test_startup_sweep.py    Tests of the start-up sweep's tables and summary
# ----------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "startup_sweep.py"
spec = importlib.util.spec_from_file_location("startup_sweep", SCRIPT)
startup_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_sweep)

BANDS = range(8)
CONTROLS = [0.5, 0.9, 1.3]


def curves(top=1200.0, band_step=80.0, gain=300.0):
    """f = top - band_step b + gain (v - 1.3) in MHz for every start."""
    return {(b, v): top - band_step * b + gain * (v - 1.3) for b in BANDS for v in CONTROLS}


def write(path, starts, extra=""):
    lines = ["# band vctrl_v freq_hz"]
    lines += ["%d %g %.6e" % (b, v, mhz * 1e6) for (b, v), mhz in sorted(starts.items())]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# ----------------------------------------------------------------------
# Conditions and configuration
# ----------------------------------------------------------------------

def test_twenty_one_conditions():
    found = startup_sweep.conditions()
    assert len(found) == 21 and len({c[0] for c in found}) == 21
    assert ("start_tt_1v80_27", "tt", 1.8, 27) in found
    assert ("start_ss_1v89_m40", "ss", 1.89, -40) in found
    assert {c[1] for c in found} == {"ss", "tt", "ff", "sf", "fs"}


def test_sweep_deck_starts_every_band_at_three_voltages():
    deck = startup_sweep.sweep_deck(startup_sweep.DECK.read_text())
    assert "set bands    = ( 0 1 2 3 4 5 6 7 )" in deck
    assert "set controls = ( 0.5 0.9 1.3 )" in deck


def test_deck_without_its_lists_fails():
    with pytest.raises(startup_sweep.SweepError, match="bands and control voltages"):
        startup_sweep.sweep_deck("title\n.control\nset bands = ( 0 )\n.endc\n")


def test_configuration_is_valid(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the generated configuration can't be read")
    path = tmp_path / "sweep.toml"
    path.write_text(startup_sweep.config_text(tmp_path / "startup_sweep.spice"))
    done = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = path.read_text()
    assert text.count("[[corner]]") == 21
    assert text.count('res     = "high"') == 4 and text.count('res     = "low"') == 4


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_reads_its_table(tmp_path):
    starts = curves()
    found = startup_sweep.read_table(write(tmp_path / "t.txt", starts))
    assert found.keys() == starts.keys()
    assert found[(7, 0.5)] == pytest.approx(1200 - 560 - 240)


def test_slow_start_is_judged_slow():
    starts = curves()
    starts[(1, 0.9)] = 9.8
    modes = {(b, v): mode for b, v, _, mode in startup_sweep.judge(starts)}
    assert modes[(1, 0.9)] == "slow"
    assert sum(mode == "slow" for mode in modes.values()) == 1


def test_no_edges_is_slow():
    starts = curves()
    starts[(0, 1.3)] = 0.0
    assert [b for b, v, _, mode in startup_sweep.judge(starts) if mode == "slow"] == [0]


@pytest.mark.parametrize("where", [(0, 0.5), (7, 1.3)])
def test_slowest_start_found_first_or_last(where):
    starts = {key: 900.0 for key in curves()}
    starts[where] = 350.0
    assert startup_sweep.slowest(starts) == (where[0], where[1], 350.0)


def test_proper_curves_are_in_order():
    assert startup_sweep.out_of_order(curves()) == []


@pytest.mark.parametrize("band", [0, 6])
def test_band_out_of_order_found_first_or_last(band):
    # Band + 1 running faster than band at 0.9 V
    starts = curves()
    starts[(band + 1, 0.9)] = starts[(band, 0.9)] * 1.05
    found = startup_sweep.out_of_order(starts)
    assert "band %d above band %d at 0.9 V" % (band + 1, band) in found


@pytest.mark.parametrize("low, high", [(0.5, 0.9), (0.9, 1.3)])
def test_control_out_of_order_found_first_or_last(low, high):
    starts = curves()
    starts[(3, low)] = starts[(3, high)] * 1.05
    assert "band 3 faster at %g V than at %g V" % (low, high) in startup_sweep.out_of_order(starts)


def test_order_within_tolerance_passes():
    # A flat curve near 0.5 V may read 0.5% high at the lower voltage
    starts = curves(gain=50.0)
    starts[(2, 0.5)] = starts[(2, 0.9)] * 1.005
    assert startup_sweep.out_of_order(starts) == []


def test_summary_counts_and_verdict():
    tables = {c[0]: curves() for c in startup_sweep.conditions()}
    text, proper = startup_sweep.summary(tables, "Run line.")
    assert proper and "504 starts at 21 conditions: 504 proper, 0 slow" in text
    tables["start_ss_1v89_m40"][(1, 0.9)] = 10.0
    text, proper = startup_sweep.summary(tables, "Run line.")
    assert not proper and "503 proper, 1 slow" in text


def test_other_control_voltages(tmp_path):
    # One control voltage alone leaves only the band order to check
    starts = {(b, 1.1): 1100.0 - 80.0 * b for b in BANDS}
    found = startup_sweep.read_table(write(tmp_path / "t.txt", starts), [1.1])
    assert found == pytest.approx(starts)
    assert startup_sweep.out_of_order(found, [1.1]) == []
    assert startup_sweep.slowest(found, [1.1]) == (7, 1.1, pytest.approx(540.0))
    deck = startup_sweep.sweep_deck(startup_sweep.DECK.read_text(), [1.1])
    assert "set controls = ( 1.1 )" in deck
    with pytest.raises(startup_sweep.SweepError, match="no such start"):
        startup_sweep.read_table(write(tmp_path / "u.txt", starts))


# ----------------------------------------------------------------------
# Missing or garbled tables
# ----------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(startup_sweep.SweepError, match="cannot read"):
        startup_sweep.read_table(tmp_path / "absent.txt")


def test_missing_start_fails(tmp_path):
    starts = curves()
    del starts[(4, 1.3)]
    with pytest.raises(startup_sweep.SweepError, match="missing"):
        startup_sweep.read_table(write(tmp_path / "t.txt", starts))


@pytest.mark.parametrize("line, message", [
    ("3 0.9 abc", "not a number"),
    ("3 0.9", "expected band"),
    ("8 0.9 8e8", "no such start"),
    ("3 1.1 8e8", "no such start"),
    ("3 0.9 -1", "not a rate"),
    ("3 0.9 nan", "not a rate"),
    ("3 0.9 8e8", "given twice"),
])
def test_garbled_line_fails(tmp_path, line, message):
    with pytest.raises(startup_sweep.SweepError, match=message):
        startup_sweep.read_table(write(tmp_path / "t.txt", curves(), extra=line + "\n"))

