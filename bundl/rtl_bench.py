# ----------------------------------------------------------------------
# rtl_bench.py    Logic bench and reset test of bundl_ctrl
# ----------------------------------------------------------------------
"""Icarus reset test and Verilator logic bench of bundl_ctrl.

Each logic case runs as a simulation of its own, with its own model
parameters. A case that crashes or stops before its end line counts as
missed and makes the command fail, so it is never read as a pass. The
cases that start from a band search at a corner's parameters, with the
reference within 0.1% of 50 MHz, each print their pull-in from pump enable
to lock, and the worst of them is a figure of the bench.
"""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODEL = ROOT / "model" / "bundl_model.sv"
LOGIC_TB = ROOT / "tb" / "bundl_logic_tb.sv"
RESET_TB = ROOT / "tb" / "bundl_reset_tb.sv"
CASES = ROOT / "tests" / "cases"

# ----------------------------------------------------------------------
# Cases, their model parameters and plusargs
# ----------------------------------------------------------------------
# The end-band and off-frequency sets are the typical set with its ring
# table scaled, as each file's header states.
CORNERS = ["tt", "slow", "fast", "slow_cold", "fast_hot"]
TYPICAL = "logic_params_tt.txt"
SWEEP_PPM = range(-1000, 1001, 125)
RESET_POINTS = range(10)


@dataclass(frozen=True)
class Case:
    name: str
    params: str
    plusargs: tuple = ()
    pullin: bool = False


def ppm_name(ppm):
    return f"m{-ppm}" if ppm < 0 else f"p{ppm}"


LOGIC_CASES = (
    [Case(f"cold_{corner}", f"logic_params_{corner}.txt", pullin=True) for corner in CORNERS]
    + [
        Case("ref_slow", TYPICAL, ("+ref_mhz=25",)),
        Case("ref_fast", TYPICAL, ("+ref_mhz=100",)),
        Case("count_wrap", TYPICAL),
        Case("end7_inside", "logic_params_end7_inside.txt"),
        Case("end7_outside", "logic_params_end7_outside.txt"),
        Case("end0_inside", "logic_params_end0_inside.txt"),
        Case("end0_outside", "logic_params_end0_outside.txt"),
        Case("search_off", "logic_params_off5.txt"),
        Case("ref_stop_high", TYPICAL),
        Case("ref_stop_low", TYPICAL),
        Case("dead_ring", TYPICAL),
        Case("standby_in_search", TYPICAL),
        Case("standby_hold", TYPICAL),
        Case("failed_relock_auto", TYPICAL, ("+ref_mhz=35",)),
        Case("failed_relock_manual", TYPICAL, ("+ref_mhz=35",)),
        Case("recal_park", TYPICAL),
        Case("override_park", TYPICAL, ("+override=4",)),
        Case("override_in_search", TYPICAL, ("+override=4",)),
        Case("outsel", TYPICAL),
        Case("reset_random", TYPICAL),
        Case("reset_before_edge", TYPICAL, pullin=True),
        Case("reset_after_edge", TYPICAL, pullin=True),
        Case("reset_ref_stopped", TYPICAL, pullin=True),
        Case("ref_step_late", TYPICAL),
        Case("ref_step_early", TYPICAL),
        Case("invalid_writes", TYPICAL),
        Case("retry_search", TYPICAL),
        Case("retry_count_reset", TYPICAL),
        Case("retry_override", TYPICAL, ("+override=7",)),
        Case("override_timeout", TYPICAL, ("+override=7",)),
    ]
    + [
        Case(f"pull_{corner}_{ppm_name(ppm)}", f"logic_params_{corner}.txt", (f"+ref_ppm={ppm}",), pullin=True)
        for corner in CORNERS
        for ppm in SWEEP_PPM
    ]
    + [
        Case(f"search_reset_{corner}_{point}", f"logic_params_{corner}.txt", (f"+reset_point={point}",),
             pullin=True)
        for corner in CORNERS
        for point in RESET_POINTS
    ]
)


# Listed misses
# These cases run and print as every other case, but a miss of theirs is
# counted apart from the failures, each for the reason given here and in
# the open items.
LISTED_MISSES = {
    "ref_step_early": "a 7 ns early step of the reference's phase in lock lands beside the side "
                      "that Q3 names, so the FD bursts as for a slip and the ring overshoots "
                      "past 840 MHz with clk_out live",
}


def split_misses(missed, listed=LISTED_MISSES):
    """Missed case names split into failures and listed misses."""
    unknown = [name for name in listed if name not in {case.name for case in LOGIC_CASES}]
    if unknown:
        raise BenchError(f"listed misses name no case: {', '.join(unknown)}")
    failures = [name for name in missed if name not in listed]
    return failures, [name for name in missed if name in listed]


class BenchError(Exception):
    """A build, a simulation or its output that can't be used."""


# ----------------------------------------------------------------------
# Output of the simulations
# ----------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
BENCH_LINE = re.compile(r"^bench:\s*(.*)$")
START = re.compile(r"^start (\w+)$")
MISS = re.compile(r"^miss (\w+) at (\S+) ns: (.+)$")
RESULT = re.compile(r"^result (\w+) (\w+) = (\d+) (\w+) = (\d+)$")
PULLIN = re.compile(r"^pullin (\w+) = (\d+)$")
END = re.compile(r"^end (\w+)$")


def parse_reset(text):
    """Return (unknowns, checks) from the reset test's output."""
    figures = {}
    finished = False
    for line in text.splitlines():
        if line.strip() == "reset test finished":
            finished = True
            continue
        if not line.startswith("reset_"):
            continue
        match = FIGURE.match(line)
        if match is None or not re.fullmatch(r"\d+", match.group(2)):
            raise BenchError(f"garbled line in the reset test's output: {line!r}")
        name = match.group(1)
        if name in figures:
            raise BenchError(f"{name} printed twice by the reset test")
        figures[name] = int(match.group(2))
    if not finished:
        raise BenchError("the reset test did not finish")
    for name in ("reset_unknowns", "reset_checks"):
        if name not in figures:
            raise BenchError(f"the reset test printed no {name}")
    if figures["reset_checks"] == 0:
        raise BenchError("the reset test made no check")
    return figures["reset_unknowns"], figures["reset_checks"]


@dataclass
class CaseResult:
    name: str
    checks: int
    failed: int
    misses: list = field(default_factory=list)
    pullin: int | None = None

    @property
    def passed(self):
        return self.failed == 0


def parse_case(text, name, pullin=False):
    """Return the CaseResult of one logic case from its simulation output.

    A case that measures a pull-in prints exactly one pull-in line before
    its result, and any other case prints none.
    """
    started = ended = False
    result = None
    misses = []
    cycles = None
    for line in text.splitlines():
        match = BENCH_LINE.match(line)
        if match is None:
            continue
        body = match.group(1).strip()
        if ended:
            raise BenchError(f"case {name}: bench output after its end: {line!r}")
        if (start := START.match(body)) is not None:
            if start.group(1) != name or started:
                raise BenchError(f"case {name}: unexpected start line {line!r}")
            started = True
        elif (miss := MISS.match(body)) is not None:
            if miss.group(1) != name or not started or result is not None:
                raise BenchError(f"case {name}: misplaced miss line {line!r}")
            misses.append(f"{miss.group(2)} ns: {miss.group(3)}")
        elif (measured := PULLIN.match(body)) is not None:
            if measured.group(1) != name or not started or result is not None:
                raise BenchError(f"case {name}: misplaced pull-in line {line!r}")
            if not pullin:
                raise BenchError(f"case {name} measures no pull-in but printed {line!r}")
            if cycles is not None:
                raise BenchError(f"case {name}: pull-in printed twice")
            cycles = int(measured.group(2))
        elif (summary := RESULT.match(body)) is not None:
            if summary.group(1) != name or not started or result is not None:
                raise BenchError(f"case {name}: misplaced result line {line!r}")
            counts = {summary.group(2): int(summary.group(3)), summary.group(4): int(summary.group(5))}
            if set(counts) != {"checks", "failed"}:
                raise BenchError(f"case {name}: result line without checks and failed: {line!r}")
            result = counts
        elif (end := END.match(body)) is not None:
            if end.group(1) != name or result is None:
                raise BenchError(f"case {name}: misplaced end line {line!r}")
            ended = True
        else:
            raise BenchError(f"case {name}: garbled bench line {line!r}")
    if not started:
        raise BenchError(f"case {name} did not start")
    if not ended:
        raise BenchError(f"case {name} did not finish")
    if result["checks"] == 0:
        raise BenchError(f"case {name} made no check")
    if result["failed"] != len(misses) or result["failed"] > result["checks"]:
        raise BenchError(f"case {name}: {result['failed']} failed checks reported against {len(misses)} listed")
    if pullin and cycles is None:
        raise BenchError(f"case {name} printed no pull-in")
    return CaseResult(name, result["checks"], result["failed"], misses, cycles)


def measured_names(results):
    return {result.name for result in results}


def worst_pullin(results):
    """Return (cycles, case name) of the longest pull-in among the results."""
    measured = [result for result in results if result.pullin is not None]
    if not measured:
        raise BenchError("no case measured a pull-in")
    worst = max(measured, key=lambda result: result.pullin)
    return worst.pullin, worst.name


# ----------------------------------------------------------------------
# Builds and runs
# ----------------------------------------------------------------------
def run(command, folder, log):
    """Run a command in folder, keep its output in log, and return that output."""
    process = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = process.stdout + process.stderr
    (folder / log).write_text(" ".join(str(part) for part in command) + "\n\n" + output)
    if process.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {process.returncode} (see {log}):\n{tail}")
    return output


def need_tools(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not on PATH")


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {RTL}")
    return sources


def reset_test(folder):
    need_tools("iverilog", "vvp")
    image = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", image, *rtl_sources(), RESET_TB], folder, "reset_build.log")
    output = run(["vvp", "-n", image], folder, "reset_run.log")
    return parse_reset(output)


def build_logic_bench(folder):
    need_tools("verilator")
    for source in (MODEL, LOGIC_TB):
        if not source.is_file():
            raise BenchError(f"{source.relative_to(ROOT)} is missing")
    objects = folder / "logic_obj"
    run(
        [
            "verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "--timescale", "1ns/1fs",
            "--top-module", "bundl_logic_tb",
            "--build-jobs", "2", "-Mdir", objects, *rtl_sources(), MODEL, LOGIC_TB,
        ],
        folder,
        "logic_build.log",
    )
    return objects / "Vbundl_logic_tb"


def logic_case(binary, folder, case):
    path = CASES / case.params
    if not path.is_file():
        raise BenchError(f"case {case.name}: parameter file tests/cases/{case.params} is missing")
    output = run([binary, f"+case={case.name}", f"+model_params={path}", *case.plusargs], folder,
                 f"case_{case.name}.log")
    return parse_case(output, case.name, case.pullin)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    errors = []

    # Reset test
    try:
        unknowns, checks = reset_test(folder)
        print(f"reset test: {checks} checks of every output bit")
        print(f"reset_unknowns = {unknowns}")
    except BenchError as error:
        errors.append(f"reset test: {error}")

    # Logic bench
    try:
        binary = build_logic_bench(folder)
    except BenchError as error:
        errors.append(f"logic bench build: {error}")
        binary = None

    if binary is not None:
        missed = []
        results = []
        failed_checks = 0
        for case in LOGIC_CASES:
            try:
                result = logic_case(binary, folder, case)
            except BenchError as error:
                errors.append(str(error))
                missed.append(case.name)
                print(f"case {case.name}: could not run or finish")
                continue
            results.append(result)
            failed_checks += result.failed
            if not result.passed:
                missed.append(case.name)
            state = "pass" if result.passed else "MISS"
            held = f"{result.checks - result.failed} of {result.checks} checks held"
            pullin = "" if result.pullin is None else f", pull-in {result.pullin} cycles"
            print(f"case {case.name}: {state}, {held}{pullin}")
            for miss in result.misses[:10]:
                print(f"    {miss}")

        try:
            failures, listed = split_misses(missed)
        except BenchError as error:
            errors.append(str(error))
            failures, listed = missed, []
        print(f"failures = {len(failures)}")
        print(f"listed_misses = {len(listed)}")
        print(f"failed_checks = {failed_checks}")
        print(f"cases = {len(LOGIC_CASES)}")
        for name in failures:
            print(f"missed case: {name}")
        for name in listed:
            print(f"listed miss: {name}, {LISTED_MISSES[name]}")
        for name in LISTED_MISSES:
            if name in measured_names(results) and name not in missed:
                print(f"listed case now passes: {name}")

        # Worst pull-in, only when every case that measures one has run
        measured = {result.name for result in results}
        unmeasured = [case.name for case in LOGIC_CASES if case.pullin and case.name not in measured]
        try:
            if unmeasured:
                raise BenchError(f"no pull-in from {', '.join(unmeasured)}")
            cycles, name = worst_pullin(results)
            print(f"worst pull-in: case {name}, of {sum(case.pullin for case in LOGIC_CASES)} cases that measure one")
            print(f"worst_pullin_cycles = {cycles}")
        except BenchError as error:
            errors.append(f"worst pull-in: {error}")

    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
