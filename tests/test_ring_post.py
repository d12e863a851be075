# ----------------------------------------------------------------------
# test_ring_post.py    Tests of the ring bench's measurement and figures
# ----------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "ring_post.py"
BENCH = ROOT / "benches" / "ring.spice"
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("ring_post", SCRIPT)
ring_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_post)

WINDOW = [0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3]
CENTRED = [1100, 1000, 900, 800, 700, 640, 600, 560]


def points(vdd=1.8):
    """The sweep's points: the window for every band, band 0 at VDD and band 7 at 0 V."""
    return [(band, v) for band in range(8) for v in WINDOW] + [(0, vdd), (7, 0.0)]


def linear_table(centres, slope=300.0, vdd=1.8):
    """f(b, v) = centre_b + slope (v - 0.9) in MHz."""
    return {(band, v): centres[band] + slope * (v - 0.9) for band, v in points(vdd)}


def write(path, table, vdd=1.8, extra=""):
    lines = ["# band vctrl_v freq_hz"]
    lines += [f"{band} {v:g} {mhz * 1e6:.6e}" for (band, v), mhz in sorted(table.items())]
    if vdd is not None:
        lines.append(f"# vdd {vdd}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def values(table, vdd=1.8):
    return dict(ring_post.figures(table, vdd))


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_cover_margin_of_centred_band():
    # Band 3 at 800 MHz, 300 MHz/V: 680 to 920 MHz over 0.5 to 1.3 V, so 80 MHz each side
    found = values(linear_table(CENTRED))
    assert found["cover_margin_mhz"] == pytest.approx(80.0)
    assert found["best_band"] == 3
    assert found["kvco_b3_mhz_per_v"] == pytest.approx(300.0)


def test_overlap_of_even_bands():
    # Spans are 240 MHz; bands 100 MHz apart overlap by 240 - 100 = 140 MHz, 58.3%
    table = linear_table([1150, 1050, 950, 850, 750, 650, 550, 450])
    assert values(table)["overlap_pct"] == pytest.approx(100 * 140 / 240)


@pytest.mark.parametrize("gap_at", [0, 6])
def test_worst_overlap_found_first_or_last(gap_at):
    # One pair 200 MHz apart overlaps by 40 MHz of 240 (16.7%), the rest by 140 MHz
    centres = [1200 - 100 * band for band in range(8)]
    for band in range(gap_at + 1, 8):
        centres[band] -= 100
    assert values(linear_table(centres))["overlap_pct"] == pytest.approx(100 * 40 / 240)


@pytest.mark.parametrize("order", ["first", "last"])
def test_best_band_found_first_or_last(order):
    centres = [800, 700, 650, 600, 550, 500, 450, 400] if order == "first" else [1400, 1300, 1200, 1100, 1000, 950, 900, 810]
    found = values(linear_table(centres))
    assert found["best_band"] == (0 if order == "first" else 7)
    expected = 80.0 if order == "first" else min(760 - (810 - 120), (810 + 120) - 840)
    assert found["cover_margin_mhz"] == pytest.approx(expected)


def test_no_covering_band_is_negative():
    found = values(linear_table([1500, 1400, 1300, 1200, 1100, 1000, 950, 920]))
    assert found["cover_margin_mhz"] < 0
    assert found["best_band"] == -1


def test_extremes_are_band_0_at_vdd_and_band_7_at_0_v():
    found = values(linear_table(CENTRED, vdd=1.71), vdd=1.71)
    assert found["fmax_mhz"] == pytest.approx(1100 + 300 * (1.71 - 0.9))
    assert found["fmin_mhz"] == pytest.approx(560 - 300 * 0.9)


def test_gain_taken_at_vmid():
    # f = 500 + 400 (v - 0.5)^2 has a slope of 800 (vmid - 0.5) at vmid; the
    # 0.1 V grid adds no error to a parabola's centred difference
    for vdd in (1.71, 1.89):
        table = {(band, v): 500 + 100 * band + 400 * (v - 0.5) ** 2 for band, v in points(vdd)}
        found = values(table, vdd)
        assert found["kvco_b5_mhz_per_v"] == pytest.approx(800 * (vdd / 2 - 0.5), rel=1e-3)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_lock_point_of_band_nearest_800_mhz(order):
    # At vmid = 0.9 V bands 3 and 4 run at 830 and 780 MHz, so band 4 is
    # kept and crosses 800 MHz at 0.9 + 20/250 V with its own slope
    centres = [1100, 1000, 900, 830, 780, 700, 600, 560]
    slopes = [300, 300, 300, 400, 250, 300, 300, 300]
    if order == "falling":
        centres, slopes = centres[::-1], slopes[::-1]
    table = {(band, v): centres[band] + slopes[band] * (v - 0.9) for band, v in points()}
    found = values(table)
    assert found["lock_band"] == (4 if order == "rising" else 3)
    assert found["lock_vctrl_v"] == pytest.approx(0.9 + 20 / 250)
    assert found["kvco_lock_mhz_per_v"] == pytest.approx(250.0)


def test_lock_point_missing_is_flagged():
    found = values(linear_table([2500, 2400, 2300, 2200, 2100, 2000, 1950, 1920]))
    assert found["lock_band"] == -1
    assert "kvco_lock_mhz_per_v" not in found


# ----------------------------------------------------------------------
# Missing or garbled tables
# ----------------------------------------------------------------------

def test_reads_its_own_file(tmp_path, capsys):
    path = write(tmp_path / "ring_table.txt", linear_table(CENTRED, vdd=1.89), vdd=1.89)
    assert ring_post.main(["ring_post.py", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cover_margin_mhz"]) == pytest.approx(80.0)
    assert float(printed["fmax_mhz"]) == pytest.approx(1100 + 300 * (1.89 - 0.9))


def test_missing_file_fails(tmp_path, capsys):
    assert ring_post.main(["ring_post.py", str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_point_fails(tmp_path):
    table = linear_table(CENTRED)
    del table[(4, 1.3)]
    with pytest.raises(ring_post.TableError, match="missing"):
        ring_post.read_table(write(tmp_path / "t.txt", table))


def test_failed_measure_fails(tmp_path):
    table = linear_table(CENTRED)
    table[(2, 0.9)] = -1e-6
    with pytest.raises(ring_post.TableError, match="no frequency"):
        ring_post.read_table(write(tmp_path / "t.txt", table))


@pytest.mark.parametrize("vdd, extra, message", [
    (None, "", "one '# vdd' line"),
    (1.8, "# vdd 1.8\n", "one '# vdd' line"),
    (1.8, "# vdd high\n", "not a number"),
    (1.2, "", "no room"),
])
def test_bad_supply_fails(tmp_path, vdd, extra, message):
    table = linear_table(CENTRED, vdd=vdd or 1.8)
    with pytest.raises(ring_post.TableError, match=message):
        ring_post.read_table(write(tmp_path / "t.txt", table, vdd, extra))


@pytest.mark.parametrize("line, message", [
    ("3 0.9 abc", "not a number"),
    ("3 0.9", "expected band"),
    ("9 0.9 8e8", "no such point"),
    ("3 0.45 8e8", "no such point"),
    ("3 0 8e8", "no such point"),
    ("0 0 8e8", "no such point"),
    ("3 0.9 8e8", "given twice"),
])
def test_garbled_line_fails(tmp_path, line, message):
    with pytest.raises(ring_post.TableError, match=message):
        ring_post.read_table(write(tmp_path / "t.txt", linear_table(CENTRED), extra=line + "\n"))


def stopped_table(path, marks, vdd=1.8):
    """A sweep that stopped early: band 0 over its first points, then the marked lines."""
    table = linear_table(CENTRED, vdd=vdd)
    lines = ["# band vctrl_v freq_hz"]
    lines += [f"0 {v:g} {table[(0, v)] * 1e6:.6e}" for v in (vdd, 1.3)]
    lines += marks
    lines.append(f"# vdd {vdd}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_point_below_floor_gives_its_figure(tmp_path, capsys):
    # Fewer than three rises in 45 ns bound band 0 at 1.1 V by 3 / 45 ns
    path = stopped_table(tmp_path / "ring_table.txt", ["0 1.1 6.666667e+07 below"])
    assert ring_post.main(["ring_post.py", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out.strip() == "below_range_mhz = 66.67"
    assert "band 0 at 1.1 V" in captured.err and "floor" in captured.err


@pytest.mark.parametrize("order", ["slowest first", "slowest last"])
def test_slowest_point_below_floor_is_named(tmp_path, order):
    marks = ["0 1.1 4.0e+07 below", "1 1.1 1.2e+07 below"]
    if order == "slowest first":
        marks = marks[::-1]
    with pytest.raises(ring_post.BelowRange) as raised:
        ring_post.read_table(stopped_table(tmp_path / "t.txt", marks))
    assert (raised.value.band, raised.value.control) == (1, 1.1)
    assert raised.value.mhz == pytest.approx(12.0)


def test_measured_point_below_floor_counts_as_below(tmp_path):
    # A slow mode that the bench measured rather than bounded
    with pytest.raises(ring_post.BelowRange) as raised:
        ring_post.read_table(stopped_table(tmp_path / "t.txt", ["0 1.1 9.5e+06"]))
    assert raised.value.mhz == pytest.approx(9.5)


@pytest.mark.parametrize("line, message", [
    ("0 1.1 2.5e7 slow", "expected band"),
    ("0 1.1 2.5e7 below 3", "expected band"),
    ("0 1.1 abc below", "not a number"),
    ("0 1.1 5e8 below", "marked below the floor"),
    ("0 0.45 2.5e7 below", "no such point"),
])
def test_garbled_below_line_fails(tmp_path, line, message):
    with pytest.raises(ring_post.TableError, match=message) as raised:
        ring_post.read_table(stopped_table(tmp_path / "t.txt", [line]))
    assert not isinstance(raised.value, ring_post.BelowRange)


def test_top_point_off_the_supply_fails(tmp_path):
    # The sweep's top point is VDD, so a 1.71 V table swept to 1.8 V is refused
    table = linear_table(CENTRED, vdd=1.8)
    with pytest.raises(ring_post.TableError):
        ring_post.read_table(write(tmp_path / "t.txt", table, vdd=1.71))


# ----------------------------------------------------------------------
# Bench measurement on small rings
# ----------------------------------------------------------------------
# The bench's own control section runs on a fast and a slow ring of kit
# devices at the typical corner, and each frequency must agree with a
# long fixed-step run of the same ring.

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


def bench_control(window):
    """The bench's control section for band 0 alone, at VDD and over the given window."""
    text = BENCH.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    control, bands = re.subn(r"(?m)^set bands\s*=.*$", "set bands = ( 0 )", control)
    control, lists = re.subn(r"(?m)^set window\s*=.*$", "set window = ( %s )" % window, control)
    assert bands == 1 and lists == 1, "the bench no longer sets its bands and window"
    return control


def table_rows(path):
    """(vctrl, frequency) rows of a bench table for band 0."""
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        band, volts, freq = line.split()
        assert band == "0"
        rows.append((float(volts), float(freq)))
    return rows


def reference_frequency(folder, case, vctrl, guess):
    """Mean frequency over ten cycles from the fifth rise, at 400 steps a cycle."""
    title, body = case.split("\n", 1)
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


@pytest.mark.parametrize("case, low, high", [
    ("ring_fast.spice", 1.5e9, 3.5e9),
    ("ring_slow.spice", 1.2e8, 3.0e8),
])
def test_bench_measures_small_ring(tmp_path, case, low, high):
    text = (CASES / case).read_text()
    title, body = text.split("\n", 1)
    log = run(tmp_path, "\n".join([title, models(), body, bench_control("0.9"), ".end", ""]))
    assert not re.search(r"(?im)^\s*(error|.*failed!)", log), log[-2000:]

    found = table_rows(tmp_path / "ring_table.txt")
    assert [volts for volts, _ in found] == [1.8, 0.9]
    for volts, freq in found:
        assert low < freq < high
        assert freq == pytest.approx(reference_frequency(tmp_path, text, volts, freq), rel=0.01)


def test_bench_stops_at_a_ring_below_floor(tmp_path):
    # At 0.2 V the slow ring's starving devices are far below threshold, so
    # the bench bounds that point below 100 MHz and writes nothing after it
    text = (CASES / "ring_slow.spice").read_text()
    title, body = text.split("\n", 1)
    log = run(tmp_path, "\n".join([title, models(), body, bench_control("0.9 0.2 0.8"), ".end", ""]))
    assert not re.search(r"(?im)^\s*(error|.*failed!)", log), log[-2000:]

    rows = [line.split() for line in (tmp_path / "ring_table.txt").read_text().splitlines()
            if not line.startswith("#")]
    assert [row[:2] for row in rows] == [["0", "1.8"], ["0", "0.9"], ["0", "0.2"]]
    assert [len(row) for row in rows] == [3, 3, 4] and rows[2][3] == "below"
    assert 0 < float(rows[2][2]) < ring_post.FLOOR * 1e6
