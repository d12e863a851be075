# ----------------------------------------------------------------------
# loop_model.py    Model parameters and runs of the SystemVerilog loop model
# ----------------------------------------------------------------------
"""Parameter files of the loop model, the ring curve, and the model's runs.

The parameter file holds one `name value` pair a line in SI units, with
`#` comments. model/bundl_model.sv reads the same file through the plusarg
+model_params=PATH, and its comment block lists the names, which
check_params below holds a file to.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .phase import phase_errors

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "bundl_model.sv"
BENCH = ROOT / "model" / "model_bench.sv"
COLD_BENCH = ROOT / "model" / "cold_bench.sv"
CONTROL = ROOT / "rtl" / "bundl_ctrl.sv"
FD_GATE = ROOT / "rtl" / "bundl_fd_gate.sv"

BANDS = 8
PUMP_POINTS = 3
RING_POINTS_MAX = 16
T_REF = 20e-9

# ----------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------
SCALARS = ("vdd", "vmid", "r1", "c1", "c2", "r2", "c3", "r_pre", "leak",
           "div_first", "div_delay_i", "div_delay_q", "fd_delay")
PUMPS = ("pump_v", "pd_up", "pd_dn", "fd_up", "fd_dn")


def _pump_names():
    return [f"{name}_{k}" for name in PUMPS for k in range(PUMP_POINTS)]


class ParamsError(ValueError):
    pass


# ----------------------------------------------------------------------
# Reading and writing
# ----------------------------------------------------------------------
def read_params(path):
    """Values of a parameter file, keyed by name, after checking every name and value."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ParamsError(f"{path}: no such parameter file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ParamsError(f"{path}: cannot be read ({error})") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ParamsError(f"{path}, line {number}: expected 'name value', got {line.strip()!r}")
        name, word = words
        try:
            value = float(word)
        except ValueError:
            raise ParamsError(f"{path}, line {number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ParamsError(f"{path}, line {number}: {name} is {word}")
        if name in values:
            raise ParamsError(f"{path}, line {number}: {name} is given twice")
        values[name] = value
    check_params(values, path)
    return values


def check_params(values, where="parameters"):
    expected = set(SCALARS) | set(_pump_names())
    for band in range(BANDS):
        expected.add(f"ring_points_{band}")
        count = values.get(f"ring_points_{band}")
        if count is None:
            continue
        if count != int(count) or not 3 <= count <= RING_POINTS_MAX:
            raise ParamsError(f"{where}: ring_points_{band} must be a whole number from 3 to "
                              f"{RING_POINTS_MAX}, got {count:g}")
        expected |= {f"ring_{kind}_{band}_{k}" for kind in "vf" for k in range(int(count))}
    missing = sorted(expected - set(values))
    if missing:
        raise ParamsError(f"{where}: missing {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    unknown = sorted(set(values) - expected)
    if unknown:
        raise ParamsError(f"{where}: unknown names {', '.join(unknown[:6])}")
    for name in ("r1", "c1", "c2", "r2", "c3", "r_pre", "vdd"):
        if values[name] <= 0:
            raise ParamsError(f"{where}: {name} must be positive, got {values[name]:g}")
    for band in range(BANDS):
        volts, hertz = ring_curve(values, band)
        if np.any(np.diff(volts) <= 0):
            raise ParamsError(f"{where}: the voltages of band {band} do not increase")
        if np.any(hertz <= 0):
            raise ParamsError(f"{where}: band {band} has a frequency that is not positive")
    if values["div_first"] != int(values["div_first"]) or values["div_first"] < 0:
        raise ParamsError(f"{where}: div_first must be a whole number of ring cycles")


def write_params(path, values, comments=()):
    check_params(values, path)
    lines = [f"# {line}" for line in comments]
    width = max(len(name) for name in values)
    for name, value in values.items():
        lines.append(f"{name:<{width}}  {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Ring curve
# ----------------------------------------------------------------------
def ring_curve(values, band):
    count = int(values[f"ring_points_{band}"])
    volts = np.array([values[f"ring_v_{band}_{k}"] for k in range(count)])
    hertz = np.array([values[f"ring_f_{band}_{k}"] for k in range(count)])
    return volts, hertz


def pchip_slopes(x, y):
    """Fritsch-Carlson slopes of a monotone cubic through (x, y), as the model computes them."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros(len(x))
    slopes[0], slopes[-1] = delta[0], delta[-1]
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    return slopes


def pchip(x, y, at):
    """Value and slope of the monotone cubic at `at`, straight beyond the end points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    slopes = pchip_slopes(x, y)
    if at <= x[0]:
        return y[0] + slopes[0] * (at - x[0]), slopes[0]
    if at >= x[-1]:
        return y[-1] + slopes[-1] * (at - x[-1]), slopes[-1]
    k = int(np.searchsorted(x, at) - 1)
    h = x[k + 1] - x[k]
    t = (at - x[k]) / h
    h00, h10, h01, h11 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t, -2 * t**3 + 3 * t**2, t**3 - t**2
    value = h00 * y[k] + h10 * h * slopes[k] + h01 * y[k + 1] + h11 * h * slopes[k + 1]
    d00, d10, d01, d11 = 6 * t**2 - 6 * t, 3 * t**2 - 4 * t + 1, -6 * t**2 + 6 * t, 3 * t**2 - 2 * t
    slope = (d00 * y[k] + d01 * y[k + 1]) / h + d10 * slopes[k] + d11 * slopes[k + 1]
    return value, slope


def voltage_for(x, y, hertz, low, high):
    """Control voltage in [low, high] at which the monotone cubic reaches `hertz`, or None."""
    grid = np.linspace(low, high, 241)
    values = np.array([pchip(x, y, v)[0] for v in grid]) - hertz
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if not change.size:
        return None
    a, b = grid[change[0]], grid[change[0] + 1]
    for _ in range(60):
        middle = (a + b) / 2
        if (pchip(x, y, middle)[0] - hertz) * (pchip(x, y, a)[0] - hertz) <= 0:
            b = middle
        else:
            a = middle
    return (a + b) / 2


def interpolate_pump(values, kind, volts):
    """Pump current of one kind (pd_up, pd_dn, fd_up, fd_dn) at `volts`, linear between points."""
    points = [values[f"pump_v_{k}"] for k in range(PUMP_POINTS)]
    currents = [values[f"{kind}_{k}"] for k in range(PUMP_POINTS)]
    return float(np.interp(volts, points, currents))


# ----------------------------------------------------------------------
# Verilator runs
# ----------------------------------------------------------------------
class ModelError(RuntimeError):
    pass


def build(folder, cold=False):
    """Compile the model and its bench (or the cold-start bench with the logic) into `folder`."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if cold:
        if not CONTROL.is_file():
            raise ModelError(f"{CONTROL} is missing, so the cold start can't run")
        sources, top = [*sorted(CONTROL.parent.glob("*.sv")), MODEL, COLD_BENCH], "cold_bench"
    else:
        if not FD_GATE.is_file():
            raise ModelError(f"{FD_GATE} is missing, so the model has no FD gate")
        sources, top = [FD_GATE, MODEL, BENCH], "model_bench"
    work = folder / f"obj_{top}"
    # Built at -O0, since the build takes far longer than any run
    levels = [word for level in ("FAST", "SLOW", "GLOBAL") for word in ("-MAKEFLAGS", f"OPT_{level}=-O0")]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--timescale", "1ns/1fs", "--top-module", top, "-Mdir", str(work),
               "-CFLAGS", "-O0", *levels, "-j", "1", *map(str, sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"build_{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"verilator failed on {top}; see {folder / f'build_{top}.log'}")
    return work / f"V{top}"


def run(binary, params_path, arguments, log):
    """Run a compiled bench with the parameter file and plusargs; return its output lines."""
    command = [str(binary), f"+model_params={params_path}", *arguments]
    done = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or "%Error" in done.stdout + done.stderr or "FATAL" in done.stdout:
        raise ModelError(f"the model run failed (exit {done.returncode}); see {log}")
    return done.stdout.splitlines()


EDGE = re.compile(r"^(ref|div|mark)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


def edges(lines):
    """Reference and div_i rising edge times (s), and named marks, from a bench's output."""
    found = {"ref": [], "div": [], "mark": {}}
    for line in lines:
        match = EDGE.match(line)
        if not match:
            continue
        kind, label, value = match.group(1), match.group(2), float(match.group(3)) * 1e-9
        if kind == "mark":
            found["mark"][label] = value
        else:
            found[kind].append(value)
    return np.array(found["ref"]), np.array(found["div"]), found["mark"]


def paired_errors(references, divided, period=T_REF):
    """Phase error of each reference edge that has its div_i edge, from the first paired one."""
    if len(divided) == 0:
        raise ModelError("the model gave no div_i edge")
    keep = (references > divided[0] - period / 2) & (references < divided[-1] + period / 2)
    references = references[keep]
    return references, phase_errors(references, divided, period)


def phase_step_response(params_path, band, vctrl_preset, first_edge_delay_s, phase_step_s, cycles,
                        preset_frequency_hz=None, folder=None, binary=None):
    """Reference edges and div_i phase errors of the model's response to a phase step.

    The model starts with every filter node at vctrl_preset, the ring running
    in `band`, the pumps off, the hold switch open and the divider in reset,
    and releases them together. In open loop the first div_i rise would
    come first_edge_delay_s after the release, and it comes phase_step_s
    late against its reference edge. With preset_frequency_hz the preset is
    instead the voltage within 0.2 V of vctrl_preset at which the model's
    ring gives that frequency. The run lasts `cycles` reference cycles, in
    `folder` (a temporary one if None), with a `binary` from build() if given.
    """
    if int(cycles) != cycles or cycles < 10:
        raise ModelError(f"cycles must be a whole number of at least 10, got {cycles}")
    if not 0 < first_edge_delay_s < 100 * T_REF:
        raise ModelError(f"first_edge_delay_s must be positive and under 2 us, got {first_edge_delay_s}")
    values = read_params(params_path)
    if band not in range(BANDS):
        raise ModelError(f"band must be 0 to 7, got {band}")
    if not 0 < vctrl_preset < values["vdd"]:
        raise ModelError(f"vctrl_preset {vctrl_preset} V is outside the supply")
    volts = vctrl_preset
    if preset_frequency_hz is not None:
        x, y = ring_curve(values, band)
        volts = voltage_for(x, y, preset_frequency_hz, vctrl_preset - 0.2, vctrl_preset + 0.2)
        if volts is None:
            raise ModelError(f"the model's band {band} does not reach {preset_frequency_hz / 1e6:.3f} MHz "
                             f"within 0.2 V of {vctrl_preset} V")
    release_delay = (phase_step_s - first_edge_delay_s) % T_REF
    if release_delay > T_REF - 1e-15:
        release_delay = 0.0

    if folder is None:
        import tempfile
        folder = tempfile.mkdtemp(prefix="bundl_step_")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if binary is None:
        binary = build(folder)
    arguments = ["+mode=step", f"+band={band}", f"+vctrl={volts:.9f}",
                 f"+first_edge={first_edge_delay_s * 1e9:.9f}", f"+release_delay={release_delay * 1e9:.9f}",
                 f"+cycles={int(cycles)}"]
    lines = run(binary, Path(params_path).resolve(), arguments, folder / "step.log")
    references, divided, _ = edges(lines)
    return paired_errors(references, divided)
