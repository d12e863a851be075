# ----------------------------------------------------------------------
# rtl_bench.py    Logic bench and reset test of bundl_ctrl
# ----------------------------------------------------------------------
"""Icarus reset test and Verilator logic bench of bundl_ctrl.

Each logic case runs as a simulation of its own, with its own model
parameters. A case that crashes or stops before its end line counts as
missed and makes the command fail, so it is never read as a pass.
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

LOGIC_CASES = (
    [(f"cold_{corner}", f"logic_params_{corner}.txt", []) for corner in CORNERS]
    + [
        ("ref_slow", TYPICAL, ["+ref_mhz=25"]),
        ("ref_fast", TYPICAL, ["+ref_mhz=100"]),
        ("count_wrap", TYPICAL, []),
        ("end7_inside", "logic_params_end7_inside.txt", []),
        ("end7_outside", "logic_params_end7_outside.txt", []),
        ("end0_inside", "logic_params_end0_inside.txt", []),
        ("end0_outside", "logic_params_end0_outside.txt", []),
        ("search_off", "logic_params_off5.txt", []),
        ("ref_stop_high", TYPICAL, []),
        ("ref_stop_low", TYPICAL, []),
        ("dead_ring", TYPICAL, []),
        ("standby_in_search", TYPICAL, []),
        ("standby_hold", TYPICAL, []),
        ("failed_relock_auto", TYPICAL, ["+ref_mhz=35"]),
        ("failed_relock_manual", TYPICAL, ["+ref_mhz=35"]),
        ("recal_park", TYPICAL, []),
        ("override_park", TYPICAL, ["+override=4"]),
        ("outsel", TYPICAL, []),
        ("reset_random", TYPICAL, []),
        ("invalid_writes", TYPICAL, []),
    ]
)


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

    @property
    def passed(self):
        return self.failed == 0


def parse_case(text, name):
    """Return the CaseResult of one logic case from its simulation output."""
    started = ended = False
    result = None
    misses = []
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
    return CaseResult(name, result["checks"], result["failed"], misses)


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


def logic_case(binary, folder, name, params, plusargs):
    path = CASES / params
    if not path.is_file():
        raise BenchError(f"case {name}: parameter file tests/cases/{params} is missing")
    output = run([binary, f"+case={name}", f"+model_params={path}", *plusargs], folder, f"case_{name}.log")
    return parse_case(output, name)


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
        failed_checks = 0
        for name, params, plusargs in LOGIC_CASES:
            try:
                result = logic_case(binary, folder, name, params, plusargs)
            except BenchError as error:
                errors.append(str(error))
                missed.append(name)
                print(f"case {name}: could not run or finish")
                continue
            failed_checks += result.failed
            if not result.passed:
                missed.append(name)
            state = "pass" if result.passed else "MISS"
            print(f"case {name}: {state}, {result.checks - result.failed} of {result.checks} checks held")
            for miss in result.misses[:10]:
                print(f"    {miss}")

        print(f"failures = {len(missed)}")
        print(f"failed_checks = {failed_checks}")
        print(f"cases = {len(LOGIC_CASES)}")
        for name in missed:
            print(f"missed case: {name}")

    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
