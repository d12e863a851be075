# ----------------------------------------------------------------------
# pullin_bench.py    Pull-in through the FD, transistors against model
# ----------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bundl.blocks import divider_timing, filter_elements, pump_currents, ring_curves, ring_parameters
from bundl.core_deck import (DIVIDE, F_OUT, FAILURE, T_REF, BenchError, Corner, cpu_minutes, preset_lines,
                             pulse_reference, pwl_step, source, vector)
from bundl.edges import check_edges, check_positive, crossings
from bundl.loop_model import (BENCH, FD_GATE, MODEL, ModelError, edges, pchip, ring_curve, run, voltage_for,
                              write_params)
from bundl.raw import read_raw

# ----------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------
STARTS_PCT = {"tt": (-4.0, -1.5, 1.5, 4.0), "slow": (-4.0, 4.0), "fast": (-4.0, 4.0)}
START_PHASE = 8e-9
RUN_CYCLES = 300
RUN_STEP = 100e-12
RELEASE_EDGE = 2 * T_REF
RELEASE_LEAD = 1e-9
FIRST_EDGE = T_REF + RELEASE_LEAD
SHORTEST_FIRST_EDGE = 20e-9
LOCK_BAND = 250e-12
LOCK_HOLD = 64
MODEL_SPAN = 0.2
PATH_MARGIN = 0.25
PATH_POINTS = 41
JOBS = 2

PROBES = ("v(ref_in)", "v(div_i)", "v(vctrl)", "v(q2)", "v(q3)", "v(fd_en)", "i(vfdp)")
PRESET_NODES = ("vctrl", "cp", "fd", "xfilt.p", "xfilt.c1")

# Estimated wire loads of the settling run's core
WIRE_LOADS = (("div_i", "10f"), ("div_q", "10f"), ("ref_in", "10f"), ("cp", "20f"), ("fd", "20f"),
              ("vctrl", "20f"), ("ib_ring", "10f"), ("ib_pump", "10f"), ("ib_ota", "10f"), ("vmid", "20f"))

# A cycle pumps when the FD moves more than a quarter of a whole cycle's
# charge (80 uA for 20 ns), against under 1 fC in a quiet cycle
FD_CHARGE = 0.4e-12

GATE_SOURCES = ("rtl/cosim/bundl_fd_gate_cosim.sv", "rtl/bundl_fd_gate.sv")


# ----------------------------------------------------------------------
# Reference cycles, phase and FD samples
# ----------------------------------------------------------------------
def release_cycles(rises, release_edge=RELEASE_EDGE, period=T_REF):
    """Reference rising edges from the release edge on, each one period after the one before."""
    rises = check_edges(rises, "reference edges")
    period = check_positive(period, "period")
    rises = rises[rises > release_edge - period / 2]
    if not len(rises) or abs(rises[0] - release_edge) > period / 4:
        raise ValueError(f"no reference edge at the release edge, {release_edge:.9g} s")
    spacing = np.diff(rises)
    odd = np.flatnonzero(np.abs(spacing - period) > period / 4)
    if odd.size:
        k = odd[0]
        raise ValueError(f"reference edges {k} and {k + 1} after the release are {spacing[k]:.6g} s apart")
    return rises


def nearest_errors(rises, divided, period=T_REF):
    """div_i rising edge nearest each reference edge, less that edge.

    Reference edges before the first div_i edge less half a period get NaN,
    since the divider is still in reset there. Through a cycle slip the
    nearest edge changes, so the error wraps at half a period. Every later
    reference edge must have a div_i edge within 0.6 period.
    """
    rises = check_edges(rises, "reference edges")
    divided = check_edges(divided, "div_i edges", minimum=2)
    period = check_positive(period, "period")
    errors = np.full(len(rises), np.nan)
    paired = np.flatnonzero(rises > divided[0] - period / 2)
    at = rises[paired]
    after = np.clip(np.searchsorted(divided, at), 1, len(divided) - 1)
    before = after - 1
    nearest = np.where(np.abs(divided[before] - at) <= np.abs(divided[after] - at), divided[before], divided[after])
    errors[paired] = nearest - at
    far = np.flatnonzero(np.abs(errors[paired]) > 0.6 * period)
    if far.size:
        k = paired[far[0]]
        raise ValueError(f"reference edge {k} at {rises[k]:.9g} s has no div_i edge within {0.6 * period:.6g} s")
    return errors


def sample_times(rises, falls):
    """First falling reference edge after each rising one, where the logic samples q2."""
    rises = check_edges(rises, "reference edges")
    falls = check_edges(falls, "reference falls")
    index = np.searchsorted(falls, rises, side="right")
    if index[-1] >= len(falls):
        raise ValueError(f"the reference edge at {rises[-1]:.9g} s has no falling edge after it")
    at = falls[index]
    late = np.flatnonzero(at >= np.append(rises[1:], np.inf))
    if late.size:
        raise ValueError(f"the reference cycle from {rises[late[0]]:.9g} s has no falling edge")
    return at


def runs_of(flags):
    """Start and length of each run of set flags."""
    flags = np.asarray(flags, dtype=bool)
    padded = np.concatenate([[False], flags, [False]])
    change = np.flatnonzero(padded[1:] != padded[:-1])
    starts, ends = change[0::2], change[1::2]
    return [(int(start), int(end - start)) for start, end in zip(starts, ends)]


def fd_events(q2, fd_on, fd_up):
    """Slips (runs of q2 low), FD cycles by sign, FD bursts, and the first and last FD cycle."""
    q2, fd_on, fd_up = (np.asarray(x, dtype=bool) for x in (q2, fd_on, fd_up))
    if not len(q2) == len(fd_on) == len(fd_up):
        raise ValueError(f"q2, fd_on and fd_up have {len(q2)}, {len(fd_on)} and {len(fd_up)} samples")
    active = np.flatnonzero(fd_on)
    return {
        "q2_low_cycles": int(np.sum(~q2)),
        "slips": len(runs_of(~q2)),
        "fd_cycles": len(active),
        "fd_up_cycles": int(np.sum(fd_on & fd_up)),
        "fd_down_cycles": int(np.sum(fd_on & ~fd_up)),
        "fd_bursts": len(runs_of(fd_on)),
        "fd_first_cycle": int(active[0]) if len(active) else -1,
        "fd_last_cycle": int(active[-1]) if len(active) else -1,
    }


def fd_pattern(q2, fd_on, fd_up):
    """One letter a cycle: '.' q2 high, 'o' q2 low and no FD, 'U' or 'D' for the FD's sign."""
    letters = []
    for high, on, up in zip(q2, fd_on, fd_up):
        letters.append("." if high and not on else ("U" if up else "D") if on else "o")
    return "".join(letters)


def first_run(good, hold=LOCK_HOLD):
    """First cycle from which `good` holds for `hold` cycles in a row, or None."""
    good = np.asarray(good, dtype=bool)
    if good.ndim != 1:
        raise ValueError(f"expected one flag a cycle, got shape {good.shape}")
    if int(hold) != hold or hold < 1:
        raise ValueError(f"hold must be a whole number of cycles, got {hold}")
    start, length = None, 0
    for k in range(len(good) - 1, -1, -1):
        length = length + 1 if good[k] else 0
        if length >= hold:
            start = k
    return start


def lock_cycle(errors, q2, band=LOCK_BAND, hold=LOCK_HOLD):
    """First cycle from which the phase stays within `band` and q2 high for `hold` cycles, or None.

    Cycles without a phase error (NaN, divider still in reset) are not in lock.
    """
    errors = np.asarray(errors, dtype=float)
    q2 = np.asarray(q2, dtype=bool)
    if errors.ndim != 1 or len(errors) != len(q2):
        raise ValueError(f"{errors.shape} phase errors against {q2.shape} q2 samples")
    if np.any(np.isinf(errors)):
        raise ValueError("a phase error is infinite")
    band = check_positive(band, "band")
    inside = np.zeros(len(errors), dtype=bool)
    known = ~np.isnan(errors)
    inside[known] = np.abs(errors[known]) <= band
    return first_run(inside & q2, hold)


def pullin_figures(errors, samples):
    """FD events, peak phase, and the cycles from the release edge to q2's run and to lock."""
    found = fd_events(samples["q2"], samples["fd_on"], samples["fd_up"])
    known = errors[~np.isnan(errors)]
    if not known.size:
        raise ValueError("no reference edge has a div_i edge")
    found["cycles"] = len(errors)
    found["start_phase_ns"] = float(known[0]) * 1e9
    found["peak_phase_ns"] = float(np.max(np.abs(known))) * 1e9
    qualified = first_run(samples["q2"])
    if qualified is not None:
        found["q2_lock_cycle"] = qualified
    locked = lock_cycle(errors, samples["q2"])
    if locked is not None:
        found["lock_cycle"] = locked
        found["lock_us"] = locked * T_REF * 1e6
    return found


def start_step(pct, phase=START_PHASE):
    """Phase of the first paired div_i edge: late for a slow ring, early for a fast one."""
    return phase if pct < 0 else -phase


def first_edge_after_release(step, shortest):
    """Open-loop time from the release to the first div_i rise, `step` off a reference edge.

    The release comes RELEASE_LEAD before a reference edge. The first div_i
    rise goes to the earliest reference edge that leaves the divider at
    least `shortest`.
    """
    edge = FIRST_EDGE + step
    while edge < shortest:
        edge += T_REF
    return edge


# ----------------------------------------------------------------------
# Fitted ring
# ----------------------------------------------------------------------
def model_voltage(values, band, frequency, near):
    """vctrl within MODEL_SPAN of `near` at which the model's ring runs at `frequency`."""
    x, y = ring_curve(values, band)
    volts = voltage_for(x, y, frequency, near - MODEL_SPAN, near + MODEL_SPAN)
    if volts is None:
        raise BenchError(f"the model's band {band} does not reach {frequency / 1e6:.3f} MHz near {near:.3f} V")
    return volts


def path_fit(values, band, start, lock):
    """Quadratic of the model's ring curve over the pull-in's path, and its largest error.

    The path runs from `start` to `lock` and a quarter of that beyond each
    end, for the overshoot.
    """
    x, y = ring_curve(values, band)
    margin = PATH_MARGIN * abs(lock - start)
    grid = np.linspace(min(start, lock) - margin, max(start, lock) + margin, PATH_POINTS)
    hertz = np.array([pchip(x, y, v)[0] for v in grid])
    fit = np.polyfit(grid, hertz, 2)
    return fit, float(np.max(np.abs(np.polyval(fit, grid) - hertz)))


def fitted_ring(fit, v_fit):
    """Parameters of ring_divider_behav for the quadratic `fit`, expanded about `v_fit`."""
    return {"f_fit": float(np.polyval(fit, v_fit)), "k1_fit": float(np.polyval(np.polyder(fit), v_fit)),
            "k2_fit": float(fit[0]), "v_fit": float(v_fit)}


def fitted_voltage(ring, frequency):
    """vctrl at which the fitted ring runs at `frequency`, nearest its fit point."""
    k2, k1, f0, v0 = ring["k2_fit"], ring["k1_fit"], ring["f_fit"], ring["v_fit"]
    if abs(k2) < 1e-3 * abs(k1):
        return v0 + (frequency - f0) / k1
    roots = np.roots([k2, k1, f0 - frequency])
    roots = roots[np.abs(roots.imag) < 1e-12].real
    if not roots.size:
        raise BenchError(f"the fitted ring never runs at {frequency / 1e6:.3f} MHz")
    return v0 + float(roots[np.argmin(np.abs(roots))])


def ring_start(release, first_edge, frequency):
    """t_start of ring_divider_behav for a first div_i rise `first_edge` after `release`.

    Its phase rests at 1/8 of a divided cycle, so the rise comes 7/8 of
    a divided cycle after t_start.
    """
    return release + first_edge - 0.875 * DIVIDE / frequency


# ----------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------
def measure(corner):
    """Model parameters of the corner and the lock band, from the ring, divider, pump and filter decks.

    The ring and divider decks run beside the pump and filter decks. The
    hold leakage is not measured and is zero: the model applies it only
    while hold is high, which here is the 39 ns before the release.
    """
    def ring_side():
        band, v800, kvco, _, curves = ring_curves(corner)
        return band, v800, kvco, curves, divider_timing(corner, band, v800)

    def pump_side():
        return pump_currents(corner), filter_elements(corner)

    with ThreadPoolExecutor(JOBS) as pool:
        ring_job, pump_job = pool.submit(ring_side), pool.submit(pump_side)
        band, v800, kvco, curves, (divider, _) = ring_job.result()
        pumps, (elements, fit_error) = pump_job.result()

    values = {"vdd": corner.vdd} | ring_parameters(curves)
    values |= divider | pumps | elements
    values["leak"] = 0.0
    return values, {"band": band, "vctrl_800": v800, "kvco": kvco, "filter_fit_error": fit_error}


# ----------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------
def timed(command, folder, log):
    """Run `command` in `folder` with its output to `log`; returns its exit code and CPU seconds.

    Each child's own CPU time is read as it is reaped, since the bench's
    total mixes the runs that go side by side.
    """
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def simulate_timed(corner, name, deck):
    """ngspice on `deck` in the corner's folder; returns its CPU seconds."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    code, seconds = timed(["ngspice", "-b", str(path)], corner.folder, log)
    found = FAILURE.search(log.read_text(errors="replace"))
    if code != 0 or found:
        raise BenchError(f"ngspice failed on {name} (exit {code}"
                         + (f", '{found.group(0).strip()}'" if found else "") + f"); see {log}")
    return seconds


def compile_gate(folder):
    """The logic's FD gate in its d_cosim wrapper, compiled by Icarus into `folder`."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH, so the FD gate can't be co-simulated")
    root = Path(__file__).resolve().parent.parent
    image = Path(folder) / "fd_gate.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "bundl_fd_gate_cosim", "-o", str(image),
                           *(str(root / name) for name in GATE_SOURCES)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the FD gate: {(done.stdout + done.stderr).strip()}")
    return image


def pullin_deck(corner, name, vctrl, ring, cycles, detector="detector"):
    """Transistor bias, detector and filter around the fitted ring, from the filter at `vctrl`.

    The logic's FD gate runs in Icarus through d_cosim on fd_gate.vvp in
    the run's folder and drives fd_en through 200 ohm. Its flops start
    unknown and reset only on an edge, so its rst_n is held low over the
    first falling reference edge. A zero-volt source
    between the detector's fd and the filter carries the FD pump's charge.
    The reference rises every 20 ns from 20 ns, as in the model's bench,
    and the divider, pumps and hold switch are released RELEASE_LEAD before
    the edge at RELEASE_EDGE.
    """
    vdd = corner.vdd
    release = RELEASE_EDGE - RELEASE_LEAD
    end = RELEASE_EDGE + (cycles + 0.75) * T_REF
    controls = {
        "bias_en": f"DC {vdd:g}",
        "vmid_en": "DC 0",
        "div_rst": pwl_step(1, 0, release - 50e-12, vdd),
        "pump_en": pwl_step(0, 1, release - 50e-12, vdd),
        "hold":    "DC 0",
        "pre":     "DC 0",
        "rst_n":   pwl_step(0, 1, RELEASE_EDGE - T_REF / 4, vdd),
    }
    fitted = " ".join(f"{key}={value:.9g}" for key, value in ring.items())
    lines = [
        f"* pull-in, {name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{corner.root / "spice" / "ring_divider_behav.spice"}"',
        f'.include "{corner.root / "spice" / "behav_blocks.spice"}"',
        "",
        "* Supply",
        source("vsup", "vdd", "DC {vdd}"),
        "",
        "* Reference from 500 ohm with 200 ps edges",
        source("vrefs", "ref_src", pulse_reference(T_REF - 100e-12, vdd)),
        "rref     ref_src    ref_in  500",
        "",
        "* Logic levels through 200 ohm",
    ]
    for signal, level in controls.items():
        lines.append(source(f"v{signal}", f"{signal}_drv", level))
        lines.append(f"r{signal:<7} {signal}_drv  {signal}  200")
    lines += [
        "",
        "* Core with the fitted ring, as the settling run's",
        "xbias    vdd 0 bias_en ib_ring ib_pump ib_ota vmid vmid_en  bias",
        "xring    vdd 0 vctrl div_rst div_i div_q  ring_divider_behav",
        f"+        {fitted}",
        f"xdet     vdd 0 ref_in div_i div_q pump_en fd_en ib_pump ib_ota vctrl cp fd_det q1 q2 q3  {detector}",
        "vfdp     fd_det  fd  0",
        "xfilt    vdd 0 cp fd vctrl hold pre vmid  filter",
        "rib      ib_ring  0  35e3",
        *(f"cw_{node:<7} {node:<8} 0  {{{load}*wire}}" for node, load in WIRE_LOADS),
        "",
        "* The logic's FD gate",
        '.model fd_gate_cosim d_cosim(simulation="ivlng" sim_args=["fd_gate.vvp"] delay=100e-12)',
        "xgate    vdd 0 ref_in rst_n pump_en q1 q2 q3 fd_gate  fd_gate_behav",
        "rfden    fd_gate  fd_en  200",
        "",
        "* Analysis",
        ".ic " + " ".join(f"v({node})={vctrl:.6f}" for node in PRESET_NODES),
        "* reltol 1e-4, as in the settling run, for the pump edges",
        ".option reltol=1e-4",
        ".save " + " ".join(PROBES),
        f".tran 10p {end:.9e} 0 {RUN_STEP:.4e}",
        ".control", "set noaskquit", "set num_threads=1", "run",
        f"write {name}.raw " + " ".join(PROBES),
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def cycle_charges(t, current, bounds):
    """Charge of `current` between successive times of `bounds`, the last clipped to the run's end."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    total = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(np.minimum(bounds, t[-1]), t, total))


def transistor_cycles(path, vdd, cycles):
    """Phase errors, and q2, FD pump, its sign and vctrl at each falling edge, from the release edge.

    The FD pumps in a cycle, from one reference rise to the next, that
    carries more than FD_CHARGE through the fd probe, up when it is positive.
    """
    data = read_raw(path)
    t = data["time"]
    reference = vector(data, "ref_in")
    rises = release_cycles(crossings(t, reference, vdd / 2, "rise"))[:cycles]
    if len(rises) < cycles:
        raise BenchError(f"{path.name} holds {len(rises)} reference cycles after the release, not {cycles}")
    errors = nearest_errors(rises, crossings(t, vector(data, "div_i"), vdd / 2, "rise"))
    at = sample_times(rises, crossings(t, reference, vdd / 2, "fall"))
    samples = {"q2": np.interp(at, t, vector(data, "q2")) > vdd / 2}
    charges = cycle_charges(t, vector(data, "i(vfdp)"), np.append(rises, rises[-1] + T_REF))
    samples["fd_on"] = np.abs(charges) > FD_CHARGE
    samples["fd_up"] = charges > 0
    samples["vctrl"] = np.interp(at, t, vector(data, "vctrl"))
    return errors, samples


# ----------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------
# A top level around the model's bench prints q2, the FD pump, its sign
# and vctrl at every falling reference edge, where the logic samples q2.
MONITOR = """\
// ----------------------------------------------------------------------
// pullin_top.sv    FD samples of the model's bench
// ----------------------------------------------------------------------
`timescale 1ns/1fs

module pullin_top;

    model_bench bench ();

    always @(negedge bench.ref_clk)
        if (bench.printing)
            $display("fd - %.6f %0d %0d %0d %.6f", $realtime, bench.q2, bench.dut.fd_on, bench.dut.fd_dir,
                     bench.vctrl);

endmodule
"""


def build_model(folder):
    """Compile the model, its bench and the FD monitor into `folder`; returns the binary and CPU seconds."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    monitor = folder / "pullin_top.sv"
    monitor.write_text(MONITOR)
    work = folder / "obj_pullin_top"
    # Built at -O0, since the build takes far longer than the runs
    levels = [word for level in ("FAST", "SLOW", "GLOBAL") for word in ("-MAKEFLAGS", f"OPT_{level}=-O0")]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--timescale", "1ns/1fs", "--top-module", "pullin_top", "-Mdir", str(work),
               "-CFLAGS", "-O0", *levels, "-j", "1", str(FD_GATE), str(MODEL), str(BENCH), str(monitor)]
    code, seconds = timed(command, folder, folder / "build.log")
    if code != 0:
        raise ModelError(f"verilator failed on the pull-in monitor; see {folder / 'build.log'}")
    return work / "Vpullin_top", seconds


def fd_table(lines, log):
    """Time (ns), q2, FD pump on, FD up and vctrl of the monitor's sample lines."""
    rows = [line.split()[2:] for line in lines if line.startswith("fd ")]
    if not rows:
        raise ModelError(f"the model printed no FD samples; see {log}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"an FD sample line of the model is garbled; see {log}") from None
    if table.ndim != 2 or table.shape[1] != 5 or not np.all(np.isfinite(table)):
        raise ModelError(f"an FD sample line of the model is garbled; see {log}")
    return table


def model_cycles(lines, log, cycles):
    """Phase errors and the FD samples of each reference cycle from the release edge, as transistor_cycles."""
    references, divided, marks = edges(lines)
    if "release" not in marks:
        raise ModelError(f"the model run marked no release; see {log}")
    rises = release_cycles(references)[:cycles]
    if len(rises) < cycles:
        raise ModelError(f"the model run holds {len(rises)} reference cycles after the release, not {cycles}")
    errors = nearest_errors(rises, divided)
    table = fd_table(lines, log)
    falls = table[:, 0] * 1e-9
    index = np.searchsorted(falls, sample_times(rises, falls))
    samples = {key: table[index, column] > 0.5 for key, column in (("q2", 1), ("fd_on", 2), ("fd_up", 3))}
    samples["vctrl"] = table[index, 4]
    return errors, samples


def model_arguments(band, volts, first_edge, cycles):
    return ["+mode=step", f"+band={band}", f"+vctrl={volts:.9f}", f"+first_edge={first_edge * 1e9:.6f}",
            f"+release_delay={-RELEASE_LEAD * 1e9:.6f}", f"+cycles={int(cycles) + 1}"]


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def save_cycles(path, errors, samples, model_errors, model_samples):
    """Phase, q2, FD pump, its sign and vctrl of each cycle, transistors then model."""
    columns = [np.arange(len(errors))]
    for phase, cycle in ((errors, samples), (model_errors, model_samples)):
        columns += [np.asarray(phase) * 1e12] + [np.asarray(cycle[key], dtype=float)
                                                 for key in ("q2", "fd_on", "fd_up", "vctrl")]
    header = ("reference cycle from the release edge, then for the transistors and the model: phase error (ps, "
              "nan before the first div_i edge), q2, FD pump on, FD up, vctrl (V), at the falling reference edge")
    np.savetxt(path, np.column_stack(columns), fmt="%.6g", header=header)


def start_name(pct):
    """below_4p0 for -4%, above_1p5 for +1.5%."""
    return f"{'below' if pct < 0 else 'above'}_{abs(pct):.1f}".replace(".", "p")


def sides(words, corner):
    """Start offsets in percent, from the command line or the corner's STARTS_PCT, by name."""
    try:
        offsets = [float(word) for word in words] if words else list(STARTS_PCT[corner])
    except ValueError:
        raise BenchError(f"the start offsets {' '.join(words)} are not percentages") from None
    except KeyError:
        raise BenchError(f"no start offsets for the corner {corner}; give them on the command line") from None
    named = {start_name(pct): pct for pct in offsets}
    if any(pct == 0 for pct in offsets) or len(named) != len(offsets):
        raise BenchError("each start offset must be off 800 MHz and given once")
    return named


def options(words):
    parser = argparse.ArgumentParser(prog="pullin_bench")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES)
    parser.add_argument("--detector", default="detector")
    parser.add_argument("starts", nargs="*")
    found = parser.parse_args(words)
    if found.cycles < LOCK_HOLD:
        raise BenchError(f"a run of {found.cycles} cycles can't show a lock of {LOCK_HOLD}")
    return found


def main():
    corner = Corner()
    chosen = options(sys.argv[1:])
    offsets = sides(chosen.starts, corner.name)
    cycles = chosen.cycles

    # Blocks the model and the fitted ring need
    values, blocks = measure(corner)
    band = blocks["band"]
    params = corner.folder / "params.txt"
    write_params(params, values, [f"loop model parameters measured by the pull-in bench at {corner.name}",
                                  "leak not measured, zero"])
    model_lock = model_voltage(values, band, F_OUT, blocks["vctrl_800"])
    found = {"band": band, "model_lock_v": model_lock, "kvco_mhz_per_v": blocks["kvco"] / 1e6,
             "cpu_blocks_minutes": cpu_minutes()}
    print(f"cpu_blocks_minutes = {found['cpu_blocks_minutes']:.2f}", flush=True)

    # Each side's start on the model's curve and on the fitted ring
    plans = {}
    for side, pct in offsets.items():
        start = F_OUT * (1 + pct / 100)
        model_volts = model_voltage(values, band, start, model_lock)
        fit, fit_error = path_fit(values, band, model_volts, model_lock)
        ring = fitted_ring(fit, model_lock)
        step = start_step(pct)
        first_edge = first_edge_after_release(step, SHORTEST_FIRST_EDGE)
        ring["t_start"] = ring_start(RELEASE_EDGE - RELEASE_LEAD, first_edge, start)
        plans[side] = {"pct": pct, "model_volts": model_volts, "volts": fitted_voltage(ring, start),
                       "ring": ring, "fit_error": fit_error, "step": step, "first_edge": first_edge}

    # Transistor runs, two at a time
    compile_gate(corner.folder)

    def transistor(side):
        plan = plans[side]
        name = f"pullin_{side}"
        deck = pullin_deck(corner, name, plan["volts"], plan["ring"], cycles, chosen.detector)
        seconds = simulate_timed(corner, name, deck)
        return seconds, transistor_cycles(corner.folder / f"{name}.raw", corner.vdd, cycles)

    with ThreadPoolExecutor(JOBS) as pool:
        jobs = {side: pool.submit(transistor, side) for side in plans}
        # The model builds while the transistor runs go
        binary, seconds = build_model(corner.folder / "model")
        found["cpu_model_build_minutes"] = seconds / 60
        outcomes = {side: job.result() for side, job in jobs.items()}

    failed = []
    for side, plan in plans.items():
        seconds, (errors, samples) = outcomes[side]
        log = corner.folder / f"model_{side}.log"
        started = os.times()
        lines = run(binary, params, model_arguments(band, plan["model_volts"], plan["first_edge"], cycles), log)
        used = os.times()
        model_errors, model_samples = model_cycles(lines, log, cycles)
        transistors = pullin_figures(errors, samples)
        model = pullin_figures(model_errors, model_samples)
        figures = {"offset_pct": plan["pct"], "start_v": plan["volts"], "model_start_v": plan["model_volts"],
                   "ring_fit_error_mhz": plan["fit_error"] / 1e6, "set_phase_ns": plan["step"] * 1e9,
                   "tr_cpu_minutes": seconds / 60,
                   "model_cpu_minutes": (used.children_user + used.children_system
                                         - started.children_user - started.children_system) / 60}
        for label, run_figures in (("tr", transistors), ("model", model)):
            figures |= {f"{label}_{key}": value for key, value in run_figures.items()}
            if "lock_cycle" not in run_figures:
                failed.append(f"{label} {side}")
        for key, value in figures.items():
            print(f"{key}_{side} = {value:.6g}", flush=True)
        save_cycles(corner.folder / f"pullin_{side}.txt", errors, samples, model_errors, model_samples)
        for label, cycle in (("transistors", samples), ("model", model_samples)):
            print(f"fd pattern, {side}, {label}: {fd_pattern(cycle['q2'], cycle['fd_on'], cycle['fd_up'])}")

    found["cpu_minutes"] = cpu_minutes()
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    if failed:
        raise BenchError(f"no lock within {cycles} cycles: {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, RuntimeError) as error:
        print(f"pull-in bench failed: {error}", file=sys.stderr)
        sys.exit(1)
