# ----------------------------------------------------------------------
# test_make_lock.py    Prerequisites and failure modes of make lock
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CELLS = ["bias", "vco", "divider", "detector", "filter", "outbuf"]


def fresh_tree(folder):
    """The Makefile and the sources it builds from, as in a fresh clone."""
    shutil.copy(ROOT / "Makefile", folder)
    for name in ["xschem", "layout"]:
        shutil.copytree(ROOT / name, folder / name)
    return folder


def make(folder, *arguments, path=None):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH, so the Makefile can't be read")
    # Flags of a make that runs the suite would reach this one, so they are dropped.
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment |= {"HOME": str(folder), "PDK_ROOT": os.environ.get("PDK_ROOT", "/nonexistent")}
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def first(lines, *words):
    found = [index for index, line in enumerate(lines) if all(word in line for word in words)]
    assert found, f"no step with {' and '.join(words)} in the dry run:\n" + "\n".join(lines)
    return found[0]


# ----------------------------------------------------------------------
# Dry run on a fresh clone
# ----------------------------------------------------------------------

def test_dry_run_builds_netlists_and_layout_before_the_benches(tmp_path):
    done = make(fresh_tree(tmp_path), "-n", "lock")
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()

    ring = first(lines, "signoff sim", " ring ")
    loop = first(lines, "signoff sim", " loop ")
    layout = first(lines, "magic", "layout/detector.tcl")
    netlists = [first(lines, "xschem", f"-N {cell}.spice") for cell in CELLS]
    assert max(netlists + [layout]) < min(ring, loop)

    check = first(lines, "printed no figures")
    plots = first(lines, "bundl.plots")
    assert max(ring, loop) < check < plots


# ----------------------------------------------------------------------
# Runs that print no figures
# ----------------------------------------------------------------------

def built_tree(folder):
    """A fresh tree whose netlists and layout are already up to date."""
    fresh_tree(folder)
    past = 1_000_000_000
    for source in [*folder.glob("xschem/*.sch"), *folder.glob("layout/*.tcl")]:
        os.utime(source, (past, past))
    (folder / "build" / "xschem").mkdir(parents=True)
    (folder / "build" / "layout").mkdir()
    for cell in CELLS:
        (folder / "build" / "xschem" / f"{cell}.spice").write_text(f"**.subckt {cell} vdd vss\n**.ends\n")
    (folder / "build" / "layout" / "detector.gds").write_bytes(b"gds")
    return folder


def stub_signoff(folder, body):
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return tools


def test_runs_without_figures_fail_before_the_plots(tmp_path):
    tree = built_tree(tmp_path)
    tools = stub_signoff(tree, "echo 'no line name = number was printed'\nexit 1\n")
    done = make(tree, "lock", path=tools)
    text = done.stdout + done.stderr
    assert done.returncode != 0
    assert "the ring bench at tt printed no figures" in text
    assert "the loop bench at tt printed no figures" in text
    assert "bundl.plots" not in text and "Traceback" not in text


def test_loop_run_without_waveforms_fails_before_the_plots(tmp_path):
    tree = built_tree(tmp_path)
    # Figures for both runs, the ring's table, and no settle.raw
    body = """out=$(echo "$@" | sed 's/.*--out //')
bench=$3
mkdir -p $out/spec/$bench/tt
printf 'row,where,value,unit,netlist\\nrow,tt,1,ps,layout\\n' > $out/spec/values.csv
[ $bench = ring ] && echo '0 0.9 8e8' > $out/spec/ring/tt/ring_table.txt
exit 1
"""
    done = make(tree, "lock", path=stub_signoff(tree, body))
    text = done.stdout + done.stderr
    assert done.returncode != 0
    assert "the loop bench at tt wrote no settle.raw" in text
    assert "the ring bench" not in text
    assert "bundl.plots" not in text and "Traceback" not in text
