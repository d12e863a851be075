# ----------------------------------------------------------------------
# test_rtl_bench.py    Tests of the logic bench's output parsing
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from bundl import rtl_bench
from bundl.rtl_bench import CORNERS, LOGIC_CASES, BenchError, CaseResult, parse_case, parse_reset, worst_pullin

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
# Pull-in
# ----------------------------------------------------------------------
PULL_OK = """\
bench: start pull_tt_m125
pumps enabled 306 cycles after the start, band 3
bench: pullin pull_tt_m125 = 94
lock 94 cycles after the pumps, band 3, vctrl 0.863 V
bench: result pull_tt_m125 checks = 12 failed = 0
bench: end pull_tt_m125
"""


def test_pullin_read():
    result = parse_case(PULL_OK, "pull_tt_m125", pullin=True)
    assert (result.pullin, result.passed) == (94, True)


def test_pullin_of_a_missed_case_is_kept():
    text = PULL_OK.replace("bench: pullin pull_tt_m125 = 94", "bench: pullin pull_tt_m125 = 2536").replace(
        "lock 94 cycles after the pumps, band 3, vctrl 0.863 V",
        "bench: miss pull_tt_m125 at 58297.3 ns: no lock 2536 cycles after the pumps",
    ).replace("failed = 0", "failed = 1")
    result = parse_case(text, "pull_tt_m125", pullin=True)
    assert (result.pullin, result.passed) == (2536, False)


@pytest.mark.parametrize(
    "text",
    [
        PULL_OK.replace("bench: pullin pull_tt_m125 = 94\n", ""),
        PULL_OK.replace("= 94", "= x"),
        PULL_OK.replace("= 94", "= 94.5"),
        PULL_OK.replace("= 94", "= -94"),
        PULL_OK.replace("= 94", "94"),
        PULL_OK.replace("pullin pull_tt_m125", "pullin pull_tt_p125"),
        PULL_OK.replace("pullin pull_tt_m125", "pull-in pull_tt_m125"),
        PULL_OK.replace("bench: pullin pull_tt_m125 = 94\n", "bench: pullin pull_tt_m125 = 94\n" * 2),
        PULL_OK.replace("bench: pullin pull_tt_m125 = 94\n", "").replace(
            "bench: end", "bench: pullin pull_tt_m125 = 94\nbench: end"),
    ],
    ids=["missing", "letter", "fraction", "negative", "no sign", "other case", "misspelt", "twice", "after result"],
)
def test_pullin_bad_output_fails(text):
    with pytest.raises(BenchError):
        parse_case(text, "pull_tt_m125", pullin=True)


def test_pullin_from_a_case_that_measures_none_fails():
    with pytest.raises(BenchError):
        parse_case(PULL_OK, "pull_tt_m125", pullin=False)


def test_worst_pullin():
    results = [
        CaseResult("cold_tt", 15, 0, pullin=94),
        CaseResult("outsel", 17, 0),
        CaseResult("pull_fast_hot_m125", 12, 1, ["20802.6 ns: STATUS lock 1 lol 1 cal_fail 0 state 7"], 660),
        CaseResult("search_reset_fast_3", 17, 0, pullin=592),
    ]
    assert worst_pullin(results) == (660, "pull_fast_hot_m125")
    assert worst_pullin(list(reversed(results))) == (660, "pull_fast_hot_m125")


def test_worst_pullin_of_no_measurement_fails():
    with pytest.raises(BenchError):
        worst_pullin([CaseResult("outsel", 17, 0)])
    with pytest.raises(BenchError):
        worst_pullin([])


# ----------------------------------------------------------------------
# Case list
# ----------------------------------------------------------------------
def test_sweeps_cover_every_corner():
    for corner in CORNERS:
        pulls = [case for case in LOGIC_CASES if re.fullmatch(rf"pull_{corner}_[mp]\d+", case.name)]
        ppms = sorted(int(case.plusargs[0].removeprefix("+ref_ppm=")) for case in pulls)
        assert len(ppms) >= 16 and ppms[0] == -1000 and ppms[-1] == 1000
        assert max(b - a for a, b in zip(ppms, ppms[1:])) <= 125
        resets = [case for case in LOGIC_CASES if re.fullmatch(rf"search_reset_{corner}_\d+", case.name)]
        assert len({case.plusargs for case in resets}) >= 10
        for case in pulls + resets:
            assert case.pullin and case.params == f"logic_params_{corner}.txt"


def test_case_names_are_unique():
    names = [case.name for case in LOGIC_CASES]
    assert len(names) == len(set(names))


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


# Listed misses
def test_listed_miss_counts_apart_from_failures():
    failures, listed = rtl_bench.split_misses(["ref_step_early", "outsel"])
    assert failures == ["outsel"]
    assert listed == ["ref_step_early"]


def test_unlisted_misses_all_fail_in_either_order():
    for missed in (["outsel", "dead_ring"], ["dead_ring", "outsel"]):
        failures, listed = rtl_bench.split_misses(missed)
        assert sorted(failures) == ["dead_ring", "outsel"]
        assert listed == []


def test_listed_miss_naming_no_case_fails():
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.split_misses(["outsel"], {"no_such_case": "garbled list"})
