# ----------------------------------------------------------------------
# loop_bench.py    Loop settling and locked transistor run
# ----------------------------------------------------------------------
"""Block measurements, preset, settling run, locked transistor run and model agreement.

Run by sign-off as the command of the loop bench, one corner at a time. The
decks include the corner's header and the cells' netlist that sign-off
writes, so every figure is this corner's and this circuit's. The loop is
taken in the specification's two-run form: the settling run has the ring
and divider fitted to their measurement at the corner around the transistor
bias, detector and filter, and the locked run is the whole core on
transistors, started in lock.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bundl.edges import count_low_samples, crossings
from bundl.jitter import dj_pp, spur_dbc
from bundl.phase import lock_wander, phase_errors, phase_slope, settle_time, step_response
from bundl.power import mean_power
from bundl.raw import read_raw
from bundl.ripple import predicted_jitter, ripple_amplitude

# ----------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------
F_REF = 50e6
T_REF = 1 / F_REF
DIVIDE = 16
F_OUT = DIVIDE * F_REF
PHASE_STEP = 1e-9
RELEASE = 12e-9
RING_START = 2e-9
FLOP_EDGE = 1e-9
SETTLE_TIME = 2e-6
SETTLE_STEP = 100e-12
LEAD_CYCLES = 15
LOCK_CYCLES = 10
FIT_POINTS = 4
SLOPE_CYCLES = 3
FREQUENCY_STEPS = 50
JITTER_STEPS = 200
PRESET_BEGIN = 20e-9
PRESET_PERIODS = 32
STEP_PERIODS = 16
PRESET_TOLERANCE = 1e-4
PRESET_ATTEMPTS = 4


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------
def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


class Corner:
    def __init__(self):
        self.root = Path.cwd()
        self.header = Path(setting("SIGNOFF_HEADER"))
        self.netlist = Path(setting("SIGNOFF_NETLIST"))
        self.folder = Path(setting("SIGNOFF_DIR"))
        self.name = setting("SIGNOFF_CORNER")
        self.vdd = float(setting("SIGNOFF_VDD"))
        for path in (self.header, self.netlist, self.root / "spice" / "bundl_core.spice"):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------
def source(name, node, text):
    return f"{name:<8} {node:<10} 0  {text}"


def pwl_step(start, end, when, vdd):
    """A control level that moves from start to end at `when`, with a 100 ps edge."""
    if when is None:
        return f"DC {start * vdd:g}"
    return f"PWL(0 {start * vdd:g} {when:.6e} {start * vdd:g} {when + 100e-12:.6e} {end * vdd:g})"


def band_levels(band, vdd):
    return [f"DC {((band >> bit) & 1) * vdd:g}" for bit in range(3)]


def core_deck(corner, title, bands, controls, reference, extra):
    """The core with its stated load, the reference from 500 ohm and the control levels.

    `reference` is the delay of a plain 50 MHz PULSE source, or the text of
    a source of its own (see reference_edges).
    """
    vdd = corner.vdd
    lines = [
        f"* {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{corner.root / "spice" / "bundl_core.spice"}"',
        "",
        "* Supplies",
        source("vsup", "vdd", "DC {vdd}"),
        source("vload", "vdd_load", "DC {vdd}"),
        "",
        "* Reference from 500 ohm with 200 ps edges",
        source("vrefs", "ref_src", reference if isinstance(reference, str) else
               f"PULSE(0 {vdd:g} {reference:.6e} 200p 200p {T_REF / 2 - 200e-12:.6e} {T_REF:.6e})"),
        "rref     ref_src    ref_in  500",
        "",
        "* Logic levels through 200 ohm",
    ]
    for name, level in controls.items():
        lines.append(source(f"v{name}", f"{name}_drv", level))
        lines.append(f"r{name:<7} {name}_drv  {name}  200")
    for bit, level in enumerate(bands):
        lines.append(source(f"vband{bit}", f"band{bit}_drv", level))
        lines.append(f"rband{bit}   band{bit}_drv  band{bit}  200")
    lines += [
        "",
        "* Core",
        "xcore    vdd 0 ref_in bias_en vmid_en ring_en div_rst pump_en hold pre",
        "+        band0 band1 band2 clk_out div_i q2 q3 vctrl  bundl_core",
        "",
        "* Stated load: four clkbuf_16 inputs and 200 fF of wire",
    ]
    for index in range(4):
        lines.append(f"xload{index}   clk_out 0 0 vdd_load vdd_load load_out{index}  sky130_fd_sc_hd__clkbuf_16")
    lines += ["cload    clk_out    0  200f", ""]
    lines += extra
    lines.append(".end")
    return "\n".join(lines) + "\n"


def preset_lines(vctrl):
    nodes = ("vctrl", "xcore.cp", "xcore.fd", "xcore.xfilt.p", "xcore.xfilt.c1")
    return [".ic " + " ".join(f"v({node})={vctrl:.6f}" for node in nodes)]


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                     r"could not find|unknown subckt|no such", re.I | re.M)


def simulate(corner, name, deck):
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(text):
        found = FAILURE.search(text)
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}"
                         + (f", '{found.group(0).strip()}'" if found else "") + f"); see {log}")
    return text


def measured(text, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise BenchError(f"the measure {name} failed or was not printed")
    return float(match.group(1))


# ----------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------
def loop_controls(vdd, pump_release, hold_closed=False):
    """Ring on at RING_START, divider released at RELEASE, pumps and hold switch at pump_release.

    With hold_closed the filter's hold switch is closed from the start, so
    the filter sits on cp and fd, which the detector holds at vsense until
    the pumps start, and only the pumps are released.
    """
    return {
        "bias_en": f"DC {vdd:g}",
        "vmid_en": "DC 0",
        "ring_en": pwl_step(0, 1, RING_START, vdd),
        "div_rst": pwl_step(1, 0, RELEASE, vdd),
        "pump_en": pwl_step(0, 1, pump_release, vdd),
        "hold": "DC 0" if hold_closed else pwl_step(1, 0, pump_release, vdd),
        "pre": "DC 0",
    }


def reference_edges(rises, vdd):
    """PWL text of a reference whose rising edges start at `rises`, high for half a period, 200 ps edges."""
    edge, high = 200e-12, T_REF / 2 - 200e-12
    words = ["0 0"]
    for rise in rises:
        for time, level in ((rise, 0), (rise + edge, vdd), (rise + edge + high, vdd), (rise + 2 * edge + high, 0)):
            words.append(f"{time:.6e} {level:g}")
    return "PWL(" + " ".join(words) + ")"


def edge_frequency(edges):
    """Frequency of a clock from the least-squares slope of its edge times."""
    if len(edges) < 3:
        raise BenchError(f"only {len(edges)} clock edges to fit a frequency to")
    return 1 / float(np.polyfit(np.arange(len(edges), dtype=float), edges, 1)[0])


def open_loop(corner, band, vctrl, steps, name, periods=PRESET_PERIODS):
    """Open-loop run from the preset: the first div_i rise after the release, and clk_out's frequency.

    The frequency is fitted to every rising edge over `periods` ring periods
    from PRESET_BEGIN, and over the first STEP_PERIODS of them as well, so
    that runs at two steps can be compared over the same stretch of the
    ring's start.
    """
    vdd = corner.vdd
    stop = PRESET_BEGIN + (periods + 2) / F_OUT
    extra = preset_lines(vctrl) + [
        f".tran 10p {stop:.6e} 0 {1 / (F_OUT * steps):.4e}",
        ".control", "set noaskquit", "run",
        f"write {name}.raw v(clk_out) v(div_i)",
        ".endc",
    ]
    reference = reference_edges([FLOP_EDGE] + list(np.arange(RELEASE - 100e-12, stop, T_REF)), vdd)
    simulate(corner, name, core_deck(corner, "preset check", band_levels(band, vdd),
                                     loop_controls(vdd, None), reference, extra))
    data = read_raw(corner.folder / f"{name}.raw")
    t = data["time"]
    divided = crossings(t, vector(data, "div_i"), vdd / 2, "rise")
    divided = divided[divided > RELEASE]
    if not len(divided):
        raise BenchError(f"{name}: div_i never rose after the release")
    rises = crossings(t, vector(data, "clk_out"), vdd / 2, "rise")
    rises = rises[rises >= PRESET_BEGIN]
    if len(rises) < periods + 1:
        raise BenchError(f"{name}: {len(rises)} clk_out edges after {PRESET_BEGIN * 1e9:g} ns, "
                         f"fewer than {periods + 1}")
    return (float(divided[0]), edge_frequency(rises[:periods + 1]),
            edge_frequency(rises[:STEP_PERIODS + 1]))


def trim_preset(corner, band, vctrl, kvco):
    """vctrl that puts the open-loop ring within PRESET_TOLERANCE of 800 MHz at 50 steps a cycle.

    Returns the voltage, the open-loop first div_i edge, and the frequency
    over PRESET_PERIODS and over STEP_PERIODS.
    """
    for attempt in range(PRESET_ATTEMPTS):
        name = f"preset{attempt}"
        first_edge, frequency, short = open_loop(corner, band, vctrl, FREQUENCY_STEPS, name)
        if abs(frequency / F_OUT - 1) < PRESET_TOLERANCE:
            return vctrl, first_edge, frequency, short
        vctrl += (F_OUT - frequency) / kvco
    raise BenchError(f"the preset is still {(frequency / F_OUT - 1) * 1e6:.0f} ppm off 800 MHz "
                     f"after {PRESET_ATTEMPTS} trims")


class Timing:
    """Reference edges of a closed-loop run, from the open-loop first div_i edge.

    The divider, the pumps and the hold switch are released together on a
    reference edge at RELEASE, when div_i and div_q are both high from reset,
    so UP and DN start together as they do in lock. One earlier reference
    edge clocks the FD's flops into their locked state. The next reference
    edge, and every one after it, comes `step` after its div_i edge, so the
    reference's first cycle after the release carries the phase step. Each
    source edge starts 100 ps, half its 200 ps edge, before its crossing.
    """

    def __init__(self, first_edge, step, cycles):
        self.first_edge = first_edge
        self.first_rise = first_edge + step - 100e-12
        if self.first_rise < RELEASE + T_REF / 2 + 1e-9:
            raise BenchError(f"the first div_i edge at {first_edge * 1e9:.2f} ns comes too soon after the release")
        # Ends 3 ns before a reference edge, so the reference is low and quiet at the end
        self.end = self.first_rise + cycles * T_REF - 3e-9

    def reference(self, vdd):
        rises = [FLOP_EDGE, RELEASE - 100e-12]
        rises += list(np.arange(self.first_rise, self.end + T_REF, T_REF))
        return reference_edges(rises, vdd)


def ring_fit_parameters(fit, vctrl, frequency, first_edge):
    """Parameters of ring_divider_behav: the ring's quadratic about vctrl, through the preset's frequency."""
    slope = float(np.polyval(np.polyder(fit), vctrl))
    curve = float(fit[0])
    # Phase runs from 1/8 divided cycle, so 7/8 of a cycle before the first div_i rise
    start = first_edge - 0.875 * DIVIDE / frequency
    if start <= RELEASE:
        raise BenchError(f"the first div_i edge at {first_edge * 1e9:.2f} ns leaves no retiming delay to fit")
    return {"f_fit": frequency, "k1_fit": slope, "k2_fit": curve, "v_fit": vctrl, "t_start": start}


def settle(corner, vctrl, timing, ring):
    """Settling run: transistor bias, detector and filter around the fitted ring and divider.

    The filter's hold switch is closed from the start. Closing it at the
    release puts its channel charge on C2 and C3, a kick that the model has
    no part for and that is no part of a phase step, so the step starts
    with the pumps alone.
    """
    vdd = corner.vdd
    controls = loop_controls(vdd, RELEASE, hold_closed=True)
    lines = [
        "* settling run",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{corner.root / "spice" / "ring_divider_behav.spice"}"',
        f'.include "{corner.root / "spice" / "bundl_settle_core.spice"}"',
        "",
        "* Supply",
        source("vsup", "vdd", "DC {vdd}"),
        "",
        "* Reference from 500 ohm with 200 ps edges",
        source("vrefs", "ref_src", timing.reference(vdd)),
        "rref     ref_src    ref_in  500",
        "",
        "* Logic levels through 200 ohm",
    ]
    for name in ("bias_en", "vmid_en", "div_rst", "pump_en", "hold", "pre"):
        lines.append(source(f"v{name}", f"{name}_drv", controls[name]))
        lines.append(f"r{name:<7} {name}_drv  {name}  200")
    fitted = " ".join(f"{name}={value:.9g}" for name, value in ring.items())
    lines += [
        "",
        "* Core with the fitted ring",
        "xcore    vdd 0 ref_in bias_en vmid_en div_rst pump_en hold pre div_i q2 q3 vctrl",
        f"+        bundl_settle_core {fitted}",
        "",
        preset_lines(vctrl)[0],
        "* reltol 1e-4, as in the detector-pump bench: at 1e-3 the time step",
        "* across the pump edges leaves errors of tens of ps in the tail",
        ".option reltol=1e-4",
        f".tran 10p {timing.end:.9e} 0 {SETTLE_STEP:.4e}",
        ".control", "set noaskquit", "run",
        "write settle.raw v(ref_in) v(div_i) v(vctrl) v(q2)",
        "* The loop's slow state at the end, for each lead-in",
        "let last = length(time) - 1",
    ]
    for index, node in enumerate(SETTLED_NODES):
        lines += [f"let end{index} = v({node})[last]", f'echo "settled {node} $&end{index}"']
    lines += [".endc", ".end"]
    simulate(corner, "settle", "\n".join(lines) + "\n")


def settled_state(corner):
    """Voltages of SETTLED_NODES at the end of the settling run, read from its log."""
    text = (corner.folder / "settle.log").read_text(errors="replace")
    state = {match.group(1): float(match.group(2))
             for match in re.finditer(r"^settled (\S+) (\S+)\s*$", text, re.M)}
    missing = [node for node in SETTLED_NODES if node not in state]
    if missing:
        raise BenchError(f"settle.log lacks the end voltage of {', '.join(missing)}")
    return state


def lead_in(corner, band, timing, state):
    """First stretch of the transistor run at 50 steps a cycle, saved whole for the restart.

    The run starts from the settling run's end: the filter and the
    replica node at their settled voltages, and the reference as far from
    div_i as the settling run ended. Until the release it runs as the
    open-loop preset did, hold switch open, so the divider's first edge,
    retimed on the ring clock, comes where the preset measured it; closing
    the switch earlier moved that edge by a whole ring period at ``slow``.
    The release moves the phase by some ps, and LEAD_CYCLES reference
    cycles pass before the restart, so that the loop has settled that by
    the window.
    """
    vdd = corner.vdd
    extra = [".ic " + " ".join(f"v({node})={state[node]:.9g}" for node in SETTLED_NODES)] + [
        f".tran {timing.end / 2:.9e} {timing.end:.9e} 0 {1 / (F_OUT * FREQUENCY_STEPS):.4e}",
        ".control", "set noaskquit", "run",
        "write lead.raw v(ref_in) v(div_i) v(vctrl) v(q2) v(clk_out)",
        "* Every node at the end, for the restart; linearize keeps the start, the middle and the end",
        "linearize",
        "write lead_end.raw",
        ".endc",
    ]
    deck = core_deck(corner, "transistor run, lead-in", band_levels(band, vdd), loop_controls(vdd, RELEASE),
                     timing.reference(vdd), extra)
    simulate(corner, "lead", deck)


# Nodes that sit at the filter voltage, moved together at the restart
FILTER_NODES = ("vctrl", "xcore.cp", "xcore.fd", "xcore.xfilt.p", "xcore.xfilt.c1", "xcore.xfilt.r1m")
DETECTOR_NODES = ("hold", "x", "rp", "rp1", "rn1", "rn", "tp", "tn", "uh", "dh", "sp", "sn")
# The loop's slow state: the filter and the replica trim loop's capacitor
SETTLED_NODES = FILTER_NODES + ("xcore.xdet.x",)


def restart_lines(path, at, shift):
    """Initial conditions for every node at the end of a lead-in, the filter's nodes moved by shift."""
    data = read_raw(path)
    if "time" not in data or abs(data["time"][-1] - at) > 1e-12:
        raise BenchError(f"{path} does not end at {at:g} s")
    moved = set(FILTER_NODES) | {f"xcore.xdet.{node}" for node in DETECTOR_NODES}
    values = {}
    for key, vector in data.items():
        match = re.fullmatch(r"v\((.+)\)", key)
        name = match.group(1) if match else key
        # BSIM body nodes (#body, #dbody, #sbody) can't be named in .ic, and the
        # operating point below the .ic card sets them from their terminals.
        if key == "time" or name.startswith("i(") or re.search(r"#[ds]?body$", name) or name in values:
            continue
        values[name] = float(vector[-1]) + (shift if name in moved else 0.0)
    missing = sorted(moved - set(values))
    if missing:
        raise BenchError(f"{path} lacks the filter nodes {', '.join(missing)}")
    lines, line = [], ".ic"
    for name, volts in sorted(values.items()):
        word = f" v({name})={volts:.9g}"
        if len(line) + len(word) > 200:
            lines.append(line)
            line = ".ic"
        line += word
    lines.append(line)
    return lines


def lock_window(corner, band, timing, restart):
    """Transistor run at 200 steps a cycle, restarted from the end of its lead-in."""
    vdd = corner.vdd
    controls = {name: f"DC {level:g}" for name, level in {
        "bias_en": vdd, "vmid_en": 0, "ring_en": vdd, "div_rst": 0, "pump_en": vdd, "hold": 0, "pre": 0}.items()}
    delay = (timing.first_rise - timing.end) % T_REF
    length = (LOCK_CYCLES + 1) * T_REF + 3e-9
    extra = restart + [
        f".tran 10p {length:.4e} 0 {1 / (F_OUT * JITTER_STEPS):.4e}",
        ".control", "set noaskquit", "run",
        "write lock.raw v(ref_in) v(div_i) v(vctrl) v(q2) v(clk_out) i(vsup)",
        ".endc",
    ]
    deck = core_deck(corner, "lock window", band_levels(band, vdd), controls, delay, extra)
    simulate(corner, "lock", deck)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def vector(data, name):
    for key in (f"v({name})", name, name.lower()):
        if key in data:
            return data[key]
    raise BenchError(f"{name} is not in the raw file")


def paired_errors(data, vdd, after):
    """Reference rising edges after `after` and their div_i phase errors."""
    t = data["time"]
    references = crossings(t, vector(data, "ref_in"), vdd / 2, "rise")
    divided = crossings(t, vector(data, "div_i"), vdd / 2, "rise")
    references = references[(references > after) & (references < t[-1] - T_REF / 2)]
    references = references[references > divided[0] - T_REF / 2]
    return references, phase_errors(references, divided, T_REF)


def step_figures(times, errors):
    """Peak and settling time of the feedback phase after the phase step, taken about its final value."""
    final = float(np.mean(errors[-10:]))
    relative = errors - final
    step = float(relative[0])
    if abs(step) < 0.2 * PHASE_STEP:
        raise BenchError(f"the phase moved by only {abs(step) * 1e12:.0f} ps after a 1 ns step")
    peak, _ = step_response(relative, step)
    settled = settle_time(times, relative, step)
    if settled is None or settled > times[-10]:
        print("note: the phase had not settled within 5% before the last 10 reference cycles")
        return peak, None
    return peak, settled - times[0]


def settle_figures(corner):
    data = read_raw(corner.folder / "settle.raw")
    references, errors = paired_errors(data, corner.vdd, RELEASE + 1e-9)
    peak, settling = step_figures(references, errors)
    found = {
        "lock_wander_ps": lock_wander(errors, last=10) * 1e12,
        "static_error_ps": float(np.mean(errors[-10:])) * 1e12,
        "step_start_ps": float(errors[0]) * 1e12,
        "step_peak": peak,
    }
    if settling is not None:
        found["settle_us"] = settling * 1e6
    return found, references, errors


def lead_figures(corner, start_error):
    """Phase error at the first and last reference edges of a lead-in, to show how far the loop moved before the window.

    Each lead-in starts `start_error` from its first div_i edge. A divider
    edge retimed a ring period away from the preset's would start it a ring
    period off, which no window should hide.
    """
    lead = read_raw(corner.folder / "lead.raw")
    _, start = paired_errors(lead, corner.vdd, RELEASE + 1e-9)
    if abs(start[0] - start_error) > 0.5 / F_OUT:
        raise BenchError(f"this lead-in starts {start[0] * 1e12:.0f} ps from div_i, not {start_error * 1e12:.0f} ps: "
                         "its first divider edge moved by a ring period")
    return {"lead_start_ps": float(start[0]) * 1e12, "lead_end_ps": float(start[-1]) * 1e12}


def ring_cycles(rises, references):
    """Ring cycles in each reference cycle, counted from half a ring period after each reference edge.

    In lock a clk_out edge can fall within picoseconds of a reference edge,
    so the count's boundaries are moved off the edges.
    """
    bounds = np.asarray(references, dtype=float) + 0.5 / F_OUT
    return np.diff(np.searchsorted(np.asarray(rises, dtype=float), bounds))


def window_figures(corner, kvco):
    vdd = corner.vdd
    lock = read_raw(corner.folder / "lock.raw")
    t = lock["time"]
    references, errors = paired_errors(lock, vdd, 0.0)
    if len(references) < LOCK_CYCLES:
        raise BenchError(f"the lock window holds only {len(references)} reference edges")
    begin, end = references[0], references[0] + LOCK_CYCLES * T_REF

    # Output edges
    clock = vector(lock, "clk_out")
    rises = crossings(t, clock, vdd / 2, "rise")
    falls = crossings(t, clock, vdd / 2, "fall")
    rises = rises[(rises >= begin) & (rises <= end)]
    falls = falls[(falls > rises[0]) & (falls <= end)]
    count = min(len(rises) - 1, len(falls))
    duty = float(np.mean(falls[:count] - rises[:count]) / np.mean(np.diff(rises)))
    cycles = ring_cycles(crossings(t, clock, vdd / 2, "rise"), references[:LOCK_CYCLES + 1])

    # FD activity, q2 sampled on the falling reference edge as the logic does
    reference_falls = crossings(t, vector(lock, "ref_in"), vdd / 2, "fall")
    reference_falls = reference_falls[(reference_falls >= begin) & (reference_falls <= end)]
    fd_pulses = count_low_samples(t, vector(lock, "q2"), reference_falls, vdd / 2)

    # Ripple and power
    window = (t >= begin) & (t <= end)
    vctrl_lock = vector(lock, "vctrl")
    ripple = ripple_amplitude(t[window], vctrl_lock[window], F_REF)
    predicted = predicted_jitter(kvco, ripple, F_REF, DIVIDE)
    current = lock.get("i(vsup)")
    if current is None:
        raise BenchError("the supply current i(vsup) is not in lock.raw")
    power = mean_power(t, np.full_like(t, vdd), current, begin, end)
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    return {
        "window_slope_ps": phase_slope(errors, SLOPE_CYCLES) * 1e12,
        "window_error_ps": float(np.mean(errors)) * 1e12,
        "spur_dbc": spur_dbc(rises, F_REF, F_OUT),
        "dj_pp_ps": dj_pp(rises) * 1e12,
        "fd_pulses": fd_pulses,
        "ring_cycles_min": int(np.min(cycles)),
        "ring_cycles_max": int(np.max(cycles)),
        "fd_samples": len(reference_falls),
        "power_mw": power * 1e3,
        "duty_pct": duty * 100,
        "f_lock_mhz": frequency / 1e6,
        "vctrl_lock_v": float(np.mean(vctrl_lock[window])),
        "ripple_mv": ripple * 1e3,
        "spur_pred_dbc": predicted["spur_dbc"],
        "dj_pp_pred_ps": predicted["pp_s"] * 1e12,
        "dj_rms_pred_ps": predicted["rms_s"] * 1e12,
    }


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def cpu_minutes():
    used = os.times()
    return (used.children_user + used.children_system) / 60


def ring_fit(values, band, vctrl):
    """Quadratic of the band's measured ring frequency against vctrl, from the points nearest vctrl."""
    from bundl.loop_model import ring_curve

    volts, hertz = ring_curve(values, band)
    nearest = np.argsort(np.abs(volts - vctrl))[:FIT_POINTS]
    if len(nearest) < 3:
        raise BenchError(f"band {band} has only {len(nearest)} measured points to fit")
    return np.polyfit(volts[nearest], hertz[nearest], 2)


def agreement(corner, values, band, vctrl, frequency, transistor):
    """Model's response to the settling run's phase step, from the same measured state, against the run's."""
    from bundl.loop_model import phase_step_response, write_params

    params = corner.folder / "params.txt"
    write_params(params, values, [f"loop model parameters measured by the loop bench at {corner.name}"])
    times, errors = phase_step_response(params, band, vctrl, T_REF - PHASE_STEP, -PHASE_STEP,
                                        round(SETTLE_TIME / T_REF), preset_frequency_hz=frequency,
                                        folder=corner.folder / "model")
    np.savetxt(corner.folder / "model_step.txt", np.column_stack([times, errors]),
               header="reference edge (s), div_i minus reference (s), loop model")
    peak, settling = step_figures(times, errors)
    found = {"model_step_peak": peak}
    if settling is not None:
        found["model_settle_us"] = settling * 1e6
    found["peak_error_pct"] = abs(peak - transistor["step_peak"]) / transistor["step_peak"] * 100
    if settling is not None and "settle_us" in transistor:
        found["settle_error_pct"] = abs(settling * 1e6 - transistor["settle_us"]) / transistor["settle_us"] * 100
    return found


def main():
    from bundl.model_bench import measure_blocks

    corner = Corner()

    # Blocks at this corner, for the band, the preset and the model
    values, measured_blocks = measure_blocks(corner)
    band, vctrl, kvco = measured_blocks["band"], measured_blocks["vctrl_800"], measured_blocks["kvco"]
    print(f"cpu_blocks_minutes = {cpu_minutes():.1f}")

    # Preset within PRESET_TOLERANCE at 50 steps a cycle
    vctrl, first_edge, frequency, short = trim_preset(corner, band, vctrl, kvco)
    print(f"preset_f_mhz = {frequency / 1e6:.4f}")
    print(f"preset_error_ppm = {(frequency / F_OUT - 1) * 1e6:.1f}")

    # Trapezoidal integration runs the ring faster at the window's finer
    # step, so the restart moves the filter's nodes by the voltage that
    # takes that difference back out.
    _, _, fine = open_loop(corner, band, vctrl, JITTER_STEPS, "preset_fine", periods=STEP_PERIODS)
    shift = -(fine - short) / kvco
    print(f"step_shift_ppm = {(fine / short - 1) * 1e6:.1f}")
    print(f"restart_shift_mv = {shift * 1e3:.3f}")
    print(f"cpu_preset_minutes = {cpu_minutes():.1f}")

    # Settling run from a phase step, ring and divider fitted
    timing = Timing(first_edge, PHASE_STEP, round(SETTLE_TIME / T_REF))
    fit = ring_fit(values, band, vctrl)
    settle(corner, vctrl, timing, ring_fit_parameters(fit, vctrl, frequency, first_edge))
    print(f"cpu_settle_minutes = {cpu_minutes():.1f}")

    # Transistor run started in lock: lead-in, then the window at 200 steps
    # Each lead-in starts where the settling run ended, in its phase and
    # in the filter's and the replica node's voltages.
    found, _, settle_errors = settle_figures(corner)
    settled = float(settle_errors[-1])
    print(f"settled_phase_ps = {settled * 1e12:.2f}")
    timing = Timing(first_edge, -settled, LEAD_CYCLES)
    lead_in(corner, band, timing, settled_state(corner))
    restart = restart_lines(corner.folder / "lead_end.raw", timing.end, shift)
    lock_window(corner, band, timing, restart)

    found |= agreement(corner, values, band, vctrl, frequency, found)
    found |= lead_figures(corner, settled)
    found |= window_figures(corner, kvco)
    found |= {"band": band, "vctrl_preset_v": vctrl, "kvco_mhz_per_v": kvco / 1e6}
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
