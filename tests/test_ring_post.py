# ----------------------------------------------------------------------
# test_ring_post.py    Tests of the ring bench's band figures
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "benches" / "ring_post.py"
spec = importlib.util.spec_from_file_location("ring_post", SCRIPT)
ring_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_post)

CONTROLS = [round(0.1 * k, 1) for k in range(19)]


def linear_table(centres, slope=300.0):
    """f(b, v) = centre_b + slope (v - 0.9) in MHz, as the bench writes it in Hz."""
    return {(band, v): centre + slope * (v - 0.9) for band, centre in enumerate(centres) for v in CONTROLS}


def write(path, table, extra=""):
    lines = ["# band vctrl_v freq_hz"]
    lines += [f"{band} {v:.1f} {mhz * 1e6:.6e}" for (band, v), mhz in sorted(table.items())]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def values(table):
    return dict(ring_post.figures(table))


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_cover_margin_of_centred_band():
    # Band 3 at 800 MHz, 300 MHz/V: 680 to 920 MHz over 0.5 to 1.3 V, so 80 MHz each side
    table = linear_table([1100, 1000, 900, 800, 700, 640, 600, 560])
    found = values(table)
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
    table = linear_table([1500, 1400, 1300, 1200, 1100, 1000, 950, 920])
    found = values(table)
    assert found["cover_margin_mhz"] < 0
    assert found["best_band"] == -1


def test_extremes_are_band_0_high_and_band_7_low():
    table = linear_table([1100, 1000, 900, 800, 700, 640, 600, 560])
    found = values(table)
    assert found["fmax_mhz"] == pytest.approx(1100 + 300 * 0.9)
    assert found["fmin_mhz"] == pytest.approx(560 - 300 * 0.9)


# ----------------------------------------------------------------------
# Missing or garbled tables
# ----------------------------------------------------------------------

def test_reads_its_own_file(tmp_path):
    path = write(tmp_path / "ring_table.txt", linear_table([1100, 1000, 900, 800, 700, 640, 600, 560]))
    assert ring_post.main(["ring_post.py", str(path)]) == 0


def test_missing_file_fails(tmp_path, capsys):
    assert ring_post.main(["ring_post.py", str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_point_fails(tmp_path):
    table = linear_table([1100, 1000, 900, 800, 700, 640, 600, 560])
    del table[(4, 1.3)]
    with pytest.raises(ring_post.TableError, match="missing"):
        ring_post.read_table(write(tmp_path / "t.txt", table))


def test_failed_measure_fails(tmp_path):
    table = linear_table([1100, 1000, 900, 800, 700, 640, 600, 560])
    table[(2, 0.9)] = -1e-6
    with pytest.raises(ring_post.TableError, match="no frequency"):
        ring_post.read_table(write(tmp_path / "t.txt", table))


@pytest.mark.parametrize("line, message", [
    ("3 0.9 abc", "not a number"),
    ("3 0.9", "expected band"),
    ("9 0.9 8e8", "no such point"),
    ("3 0.9 8e8", "given twice"),
])
def test_garbled_line_fails(tmp_path, line, message):
    table = linear_table([1100, 1000, 900, 800, 700, 640, 600, 560])
    with pytest.raises(ring_post.TableError, match=message):
        ring_post.read_table(write(tmp_path / "t.txt", table, line + "\n"))
