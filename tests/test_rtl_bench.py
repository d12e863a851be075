# ----------------------------------------------------------------------
# test_rtl_bench.py    Tests of the logic bench's output parsing
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from bundl.rtl_bench import BenchError, parse_case, parse_reset

# ----------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------
RESET_OK = """\
VCD info: nothing dumped
reset_checks = 57516
reset_unknowns = 3
reset test finished
tb.sv:186: $finish called at 143800000 (1ps)
"""


def test_reset_figures():
    assert parse_reset(RESET_OK) == (3, 57516)


def test_reset_figures_in_either_order():
    lines = RESET_OK.splitlines()
    swapped = [lines[0], lines[2], lines[1]] + lines[3:]
    assert parse_reset("\n".join(swapped)) == (3, 57516)


def test_reset_zero_unknowns_is_read_as_zero():
    assert parse_reset(RESET_OK.replace("reset_unknowns = 3", "reset_unknowns = 0")) == (0, 57516)


@pytest.mark.parametrize(
    "text",
    [
        "",
        RESET_OK.replace("reset test finished\n", ""),
        RESET_OK.replace("reset_unknowns = 3\n", ""),
        RESET_OK.replace("reset_unknowns = 3", "reset_unknowns = x"),
        RESET_OK.replace("reset_unknowns = 3", "reset_unknowns = 3 4"),
        RESET_OK.replace("reset_unknowns = 3", "reset_unknowns 3"),
        RESET_OK.replace("reset_checks = 57516", "reset_checks = 0"),
        RESET_OK + "reset_unknowns = 0\n",
    ],
    ids=["empty", "unfinished", "missing", "letter", "two values", "no sign", "no checks", "twice"],
)
def test_reset_bad_output_fails(text):
    with pytest.raises(BenchError):
        parse_reset(text)


# ----------------------------------------------------------------------
# Logic cases
# ----------------------------------------------------------------------
CASE_OK = """\
bench: start cold_tt
model: params read
bench: miss cold_tt at 1234.5 ns: lock not flagged
bench: miss cold_tt at 2000.0 ns: band moved while clk_out was live
bench: result cold_tt checks = 40 failed = 2
bench: end cold_tt
- S i m u l a t i o n   R e p o r t: Verilator
"""


def test_case_counts():
    result = parse_case(CASE_OK, "cold_tt")
    assert (result.checks, result.failed, result.passed) == (40, 2, False)
    assert result.misses[1] == "2000.0 ns: band moved while clk_out was live"


def test_case_counts_in_either_order():
    swapped = CASE_OK.replace("checks = 40 failed = 2", "failed = 2 checks = 40")
    result = parse_case(swapped, "cold_tt")
    assert (result.checks, result.failed) == (40, 2)


def test_case_pass():
    text = "bench: start outsel\nbench: result outsel checks = 12 failed = 0\nbench: end outsel\n"
    result = parse_case(text, "outsel")
    assert result.passed and result.checks == 12


@pytest.mark.parametrize(
    "text",
    [
        "",
        CASE_OK.replace("bench: end cold_tt\n", ""),
        CASE_OK.replace("bench: start cold_tt\n", ""),
        CASE_OK.replace("bench: result cold_tt checks = 40 failed = 2\n", ""),
        CASE_OK.replace("failed = 2", "failed = 1"),
        CASE_OK.replace("failed = 2", "failed = two"),
        CASE_OK.replace("checks = 40", "checks = 1"),
        CASE_OK.replace("checks = 40", "passed = 40"),
        CASE_OK.replace("bench: end cold_tt", "bench: end cold_slow"),
        CASE_OK.replace("bench: miss cold_tt at 1234.5", "bench: mis cold_tt at 1234.5"),
        CASE_OK + "bench: miss cold_tt at 3000 ns: after the end\n",
        "bench: start cold_tt\nbench: result cold_tt checks = 0 failed = 0\nbench: end cold_tt\n",
    ],
    ids=[
        "empty", "unfinished", "no start", "no result", "count mismatch", "letter", "more failed than checks",
        "unknown key", "other case", "garbled", "after end", "no checks",
    ],
)
def test_case_bad_output_fails(text):
    with pytest.raises(BenchError):
        parse_case(text, "cold_tt")


# ----------------------------------------------------------------------
# Scaled parameter sets
# ----------------------------------------------------------------------
CASES = Path(__file__).parent / "cases"
SCALED = ["end7_inside", "end7_outside", "end0_inside", "end0_outside", "off5"]


def values_of(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            values[words[0]] = float(words[1])
    return values


@pytest.mark.parametrize("name", SCALED)
def test_scaled_set_is_the_typical_set_scaled(name):
    path = CASES / f"logic_params_{name}.txt"
    match = re.search(r"scaled by (\S+),", path.read_text())
    assert match, f"{path.name} does not state its scale"
    factor = float(match.group(1))
    typical = values_of(CASES / "logic_params_tt.txt")
    scaled = values_of(path)
    assert scaled.keys() == typical.keys()
    for key, value in typical.items():
        expected = value * factor if key.startswith("ring_f_") else value
        assert scaled[key] == pytest.approx(expected, rel=1e-8), key
