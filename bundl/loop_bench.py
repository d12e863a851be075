# ----------------------------------------------------------------------
# loop_bench.py    Loop settling and locked transistor run
# ----------------------------------------------------------------------

import re
import sys

import numpy as np

from bundl.blocks import measure_blocks
from bundl.core_deck import (DIVIDE, F_OUT, F_REF, T_REF, SOLVER, BenchError, Corner, band_levels,
                             core_deck, cpu_minutes, preset_lines, pwl_step, simulate, source, vector)
from bundl.edges import count_low_samples, crossings
from bundl.jitter import dj_pp, spur_dbc
from bundl.loop_model import phase_step_response, ring_curve, write_params
from bundl.phase import lock_wander, phase_errors, phase_slope, settle_time, step_response
from bundl.power import mean_power
from bundl.raw import read_raw
from bundl.ripple import predicted_jitter, ripple_amplitude

# ----------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------
PHASE_STEP = 1e-9
RELEASE = 12e-9
RING_START = 2e-9
FLOP_EDGE = 1e-9
SETTLE_TIME = 2e-6
SETTLE_STEP = 100e-12
LEAD_CYCLES = 5
LOCK_CYCLES = 10
END_BEFORE_EDGE = 3e-9
PAIR_MARGIN = 2e-9
FIT_POINTS = 4
SLOPE_CYCLES = 3
FREQUENCY_STEPS = 50
JITTER_STEPS = 200
PRESET_BEGIN = 20e-9
PRESET_PERIODS = 32
STEP_PERIODS = 16
FINE_PERIODS = 8
PRESET_TOLERANCE = 1e-4
PRESET_ATTEMPTS = 4
RESTART_SKIP = 2.5e-9
RELEASE_READ = 2e-9

# Nodes at the filter voltage, moved together at the restart
FILTER_NODES = ("vctrl", "xcore.cp", "xcore.fd", "xcore.xfilt.p", "xcore.xfilt.c1", "xcore.xfilt.r1m")
DETECTOR_NODES = ("hold", "x", "rp", "rp1", "rn1", "rn", "tp", "tn", "uh", "dh", "sp", "sn")

# The loop's slow state: the filter and the replica trim loop's capacitor
SETTLED_NODES = FILTER_NODES + ("xcore.xdet.x",)


# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------
def loop_controls(vdd, pump_release, hold_closed):
    """Ring on at RING_START, divider released at RELEASE, pumps at pump_release (None keeps them off).

    With hold_closed the filter's hold switch is closed from the start, and
    the detector holds cp and fd at vsense until the pumps start.
    """
    return {
        "bias_en": f"DC {vdd:g}",
        "vmid_en": "DC 0",
        "ring_en": pwl_step(0, 1, RING_START, vdd),
        "div_rst": pwl_step(1, 0, RELEASE, vdd),
        "pump_en": pwl_step(0, 1, pump_release, vdd),
        # The FD gate stays at its level in lock, so the FD pump never runs
        "fd_en": "DC 0",
        "hold": "DC 0" if hold_closed else f"DC {vdd:g}",
        "pre": "DC 0",
    }


def reference_edges(rises, vdd):
    """PWL reference rising at each of `rises`, high for half a period, with 200 ps edges."""
    edge, high = 200e-12, T_REF / 2 - 200e-12
    words = ["0 0"]
    for rise in rises:
        for time, level in ((rise, 0), (rise + edge, vdd), (rise + edge + high, vdd), (rise + 2 * edge + high, 0)):
            words.append(f"{time:.6e} {level:g}")
    return "PWL(" + " ".join(words) + ")"


class Timing:
    """Reference edges of a closed-loop run, placed from the open-loop first div_i edge.

    An edge at FLOP_EDGE sets the FD's flops and one at RELEASE releases the
    loop, while div_i and div_q are both high from reset. Every later edge
    comes `step` after its div_i edge.
    """

    def __init__(self, first_edge, step, cycles):
        self.first_edge = first_edge
        # Each source edge starts 100 ps, half its rise, before its crossing
        self.first_rise = first_edge + step - 100e-12
        if self.first_rise < RELEASE + T_REF / 2 + 1e-9:
            raise BenchError(f"the first div_i edge at {first_edge * 1e9:.2f} ns comes too soon after the release")
        # Ends before a reference edge, so the reference is low and quiet at the end
        self.end = self.first_rise + cycles * T_REF - END_BEFORE_EDGE

    def reference(self, vdd):
        rises = [FLOP_EDGE, RELEASE - 100e-12]
        rises += list(np.arange(self.first_rise, self.end + T_REF, T_REF))
        return reference_edges(rises, vdd)


# ----------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------
def edge_frequency(edges):
    """Frequency from the least-squares slope of edge times."""
    if len(edges) < 3:
        raise BenchError(f"only {len(edges)} clock edges to fit a frequency to")
    return 1 / float(np.polyfit(np.arange(len(edges), dtype=float), edges, 1)[0])


def span_frequency(edges, periods):
    """Frequency from the first edge and the one `periods` later.

    At 50 steps a cycle the ring's periods alternate by some ps, which an
    even span cancels exactly.
    """
    if periods % 2 or len(edges) < periods + 1:
        raise BenchError(f"{len(edges)} clock edges give no even span of {periods} periods")
    return periods / (edges[periods] - edges[0])


def open_loop_stop(periods=PRESET_PERIODS):
    return PRESET_BEGIN + (periods + 2) / F_OUT


def open_loop(corner, band, vctrl, name, periods=PRESET_PERIODS):
    """First div_i rise after the release, and clk_out's frequency over `periods` from PRESET_BEGIN.

    The run is saved whole at its end for the step comparison.
    """
    vdd = corner.vdd
    stop = open_loop_stop(periods)
    extra = preset_lines(vctrl) + [
        f".tran {stop / 2:.6e} {stop:.6e} 0 {1 / (F_OUT * FREQUENCY_STEPS):.4e}",
        ".control", "set noaskquit", "run",
        f"write {name}.raw v(clk_out) v(div_i)",
        "linearize",
        f"write {name}_end.raw",
        ".endc",
    ]
    reference = reference_edges([FLOP_EDGE] + list(np.arange(RELEASE - 100e-12, stop, T_REF)), vdd)
    simulate(corner, name, core_deck(corner, "preset check", band_levels(band, vdd),
                                     loop_controls(vdd, None, hold_closed=False), reference, extra))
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
    return float(divided[0]), edge_frequency(rises[:periods + 1])


def trim_preset(corner, band, vctrl, kvco):
    """vctrl within PRESET_TOLERANCE of 800 MHz at 50 steps a cycle, its first div_i edge and frequency, and its run.

    The first run is half as long and only trims, since the ring's start in
    the core runs some tenths of a percent off the block measurement.
    """
    for attempt in range(PRESET_ATTEMPTS):
        name = f"preset{attempt}"
        periods = PRESET_PERIODS if attempt else STEP_PERIODS
        first_edge, frequency = open_loop(corner, band, vctrl, name, periods)
        if attempt and abs(frequency / F_OUT - 1) < PRESET_TOLERANCE:
            return vctrl, first_edge, frequency, name
        vctrl += (F_OUT - frequency) / kvco
    raise BenchError(f"the preset is still {(frequency / F_OUT - 1) * 1e6:.0f} ppm off 800 MHz "
                     f"after {PRESET_ATTEMPTS} trims")


def restarted_frequency(corner, band, name, steps, periods, restart):
    """clk_out's frequency over `periods` from RESTART_SKIP, in the open loop restarted from `restart`."""
    vdd = corner.vdd
    controls = {signal: f"DC {level:g}" for signal, level in {
        "bias_en": vdd, "vmid_en": 0, "ring_en": vdd, "div_rst": 0, "pump_en": 0, "fd_en": 0, "hold": vdd,
        "pre": 0}.items()}
    length = RESTART_SKIP + (periods + 1.5) / F_OUT
    extra = restart + [
        ".save v(clk_out)",
        f".tran 10p {length:.4e} 0 {1 / (F_OUT * steps):.4e}",
        ".control", "set noaskquit", "run",
        f"write {name}.raw v(clk_out)",
        ".endc",
    ]
    delay = (RELEASE - 100e-12 - open_loop_stop()) % T_REF
    simulate(corner, name, core_deck(corner, "open loop, restarted", band_levels(band, vdd), controls, delay, extra))
    data = read_raw(corner.folder / f"{name}.raw")
    rises = crossings(data["time"], vector(data, "clk_out"), vdd / 2, "rise")
    # The ring's first two periods after a restart stand apart from the rest
    return span_frequency(rises[rises >= RESTART_SKIP], periods)


def ring_fit(values, band, vctrl):
    """Quadratic of the band's ring frequency against vctrl, through the points nearest vctrl."""
    volts, hertz = ring_curve(values, band)
    nearest = np.argsort(np.abs(volts - vctrl))[:FIT_POINTS]
    if len(nearest) < 3:
        raise BenchError(f"band {band} has only {len(nearest)} measured points to fit")
    return np.polyfit(volts[nearest], hertz[nearest], 2)


def ring_fit_parameters(fit, vctrl, frequency, first_edge):
    """Parameters of ring_divider_behav, the quadratic moved through the preset's frequency."""
    slope = float(np.polyval(np.polyder(fit), vctrl))
    curve = float(fit[0])
    # Phase runs from 1/8 divided cycle, so 7/8 of a cycle before the first div_i rise
    start = first_edge - 0.875 * DIVIDE / frequency
    if start <= RELEASE:
        raise BenchError(f"the first div_i edge at {first_edge * 1e9:.2f} ns leaves no retiming delay to fit")
    return {"f_fit": frequency, "k1_fit": slope, "k2_fit": curve, "v_fit": vctrl, "t_start": start}


# ----------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------
def settle(corner, vctrl, timing, ring):
    """Transistor bias, detector and filter around the fitted ring and divider."""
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
    for name in ("bias_en", "vmid_en", "div_rst", "pump_en", "fd_en", "hold", "pre"):
        lines.append(source(f"v{name}", f"{name}_drv", controls[name]))
        lines.append(f"r{name:<7} {name}_drv  {name}  200")
    fitted = " ".join(f"{name}={value:.9g}" for name, value in ring.items())
    lines += [
        "",
        "* Core with the fitted ring",
        "xcore    vdd 0 ref_in bias_en vmid_en div_rst pump_en fd_en hold pre div_i q1 q2 q3 vctrl",
        f"+        bundl_settle_core {fitted}",
        "",
        "* Analysis",
        SOLVER,
        preset_lines(vctrl)[0],
        "* reltol 1e-4, as in the detector-pump bench, since at 1e-3 the time step",
        "* across the pump edges leaves errors of tens of ps in the tail",
        ".option reltol=1e-4",
        f".tran 10p {timing.end:.9e} 0 {SETTLE_STEP:.4e}",
        ".control", "set noaskquit", "run",
        "write settle.raw v(ref_in) v(div_i) v(vctrl) v(q2)",
        "* Slow state at the end, for the run-in",
        "let last = length(time) - 1",
    ]
    for index, node in enumerate(SETTLED_NODES):
        lines += [f"let end{index} = v({node})[last]", f'echo "settled {node} $&end{index}"']
    lines.append("* Step left by the release, read before the next reference edge")
    for index, node in enumerate(SETTLED_NODES):
        lines += [f"meas tran after{index} find v({node}) at={timing.first_edge - RELEASE_READ:.6e}",
                  f"let step{index} = after{index} - v({node})[0]", f'echo "released {node} $&step{index}"']
    lines += [".endc", ".end"]
    simulate(corner, "settle", "\n".join(lines) + "\n")


def settled_state(corner, kind="settled"):
    """Voltages of SETTLED_NODES at the end of the settling run, or the steps its release left on them, from its log."""
    text = (corner.folder / "settle.log").read_text(errors="replace")
    state = {match.group(1): float(match.group(2))
             for match in re.finditer(rf"^{kind} (\S+) (\S+)\s*$", text, re.M)}
    missing = [node for node in SETTLED_NODES if node not in state]
    if missing:
        raise BenchError(f"settle.log lacks the {kind} voltage of {', '.join(missing)}")
    return state


def lead_start(settled, steps):
    """Start of a run-in: the settled voltages less the steps that the release will put on them."""
    return {node: settled[node] - steps[node] for node in SETTLED_NODES}


# ----------------------------------------------------------------------
# Locked transistor run
# ----------------------------------------------------------------------
def lead_in(corner, band, timing, state):
    """Transistor run at 50 steps a cycle from `state`, saved whole at its end."""
    vdd = corner.vdd
    extra = [".ic " + " ".join(f"v({node})={state[node]:.9g}" for node in SETTLED_NODES)] + [
        f".tran {timing.end / 2:.9e} {timing.end:.9e} 0 {1 / (F_OUT * FREQUENCY_STEPS):.4e}",
        ".control", "set noaskquit", "run",
        "write lead.raw v(ref_in) v(div_i) v(vctrl) v(q2) v(clk_out)",
        "* Every node at the end for the restart, where linearize keeps three points",
        "linearize",
        "write lead_end.raw",
        ".endc",
    ]
    deck = core_deck(corner, "transistor run, run-in", band_levels(band, vdd),
                     loop_controls(vdd, RELEASE, hold_closed=True),
                     timing.reference(vdd), extra)
    simulate(corner, "lead", deck)


def restart_lines(path, at, shift):
    """.ic cards of every node at the end of a run saved whole, the filter's nodes moved by `shift`."""
    data = read_raw(path)
    if "time" not in data or abs(data["time"][-1] - at) > 1e-12:
        raise BenchError(f"{path} does not end at {at:g} s")
    moved = set(FILTER_NODES) | {f"xcore.xdet.{node}" for node in DETECTOR_NODES}
    values = {}
    for key, trace in data.items():
        match = re.fullmatch(r"v\((.+)\)", key)
        name = match.group(1) if match else key
        # BSIM body nodes can't be named in .ic, and the operating point sets them from their terminals
        if key == "time" or name.startswith("i(") or re.search(r"#[ds]?body$", name) or name in values:
            continue
        values[name] = float(trace[-1]) + (shift if name in moved else 0.0)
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
    """Transistor run at 200 steps a cycle from the end of its run-in, for LOCK_CYCLES reference cycles."""
    vdd = corner.vdd
    controls = {name: f"DC {level:g}" for name, level in {
        "bias_en": vdd, "vmid_en": 0, "ring_en": vdd, "div_rst": 0, "pump_en": vdd, "fd_en": 0, "hold": 0,
        "pre": 0}.items()}
    delay = (timing.first_rise - timing.end) % T_REF
    length = delay + LOCK_CYCLES * T_REF + PAIR_MARGIN + 0.5e-9
    extra = restart + [
        ".save v(ref_in) v(div_i) v(vctrl) v(q2) v(clk_out) i(vsup)",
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
def paired_errors(data, vdd, after):
    """Reference rising edges after `after` and their div_i phase errors."""
    t = data["time"]
    references = crossings(t, vector(data, "ref_in"), vdd / 2, "rise")
    divided = crossings(t, vector(data, "div_i"), vdd / 2, "rise")
    # A reference edge counts where its div_i edge, within PAIR_MARGIN, is in the run
    references = references[(references > after) & (references < t[-1] - PAIR_MARGIN)]
    references = references[references > divided[0] - T_REF / 2]
    return references, phase_errors(references, divided, T_REF)


def step_figures(times, errors):
    """Peak and settling time of the phase after the step, about its final value."""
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
    """Phase error at the first and last reference edges of the run-in."""
    lead = read_raw(corner.folder / "lead.raw")
    _, errors = paired_errors(lead, corner.vdd, RELEASE + 1e-9)
    # A divider edge retimed a ring period away from the preset's would start the run 1.25 ns off
    if abs(errors[0] - start_error) > 0.5 / F_OUT:
        raise BenchError(f"the run-in starts {errors[0] * 1e12:.0f} ps from div_i, not {start_error * 1e12:.0f} ps: "
                         "its first divider edge moved by a ring period")
    return {"lead_start_ps": float(errors[0]) * 1e12, "lead_end_ps": float(errors[-1]) * 1e12}


def ring_cycles(rises, references):
    """Ring cycles in each reference cycle, counted from half a ring period after each reference edge.

    In lock a clk_out edge can fall within picoseconds of a reference edge,
    so the bounds are moved off the edges.
    """
    bounds = np.asarray(references, dtype=float) + 0.5 / F_OUT
    return np.diff(np.searchsorted(np.asarray(rises, dtype=float), bounds))


def window_figures(corner, kvco):
    vdd = corner.vdd
    lock = read_raw(corner.folder / "lock.raw")
    t = lock["time"]
    references, errors = paired_errors(lock, vdd, 0.0)
    if len(references) < LOCK_CYCLES + 1:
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


def agreement(corner, values, band, vctrl, frequency, transistor):
    """Model's response to the settling run's phase step from the same state, against the run's."""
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


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    corner = Corner()

    # Blocks, for the band, the preset and the model
    values, blocks = measure_blocks(corner)
    band, vctrl, kvco = blocks["band"], blocks["vctrl_800"], blocks["kvco"]
    print(f"cpu_blocks_minutes = {cpu_minutes():.1f}")

    # Preset at 50 steps a cycle, filter held
    vctrl, first_edge, frequency, accepted = trim_preset(corner, band, vctrl, kvco)
    print(f"preset_f_mhz = {frequency / 1e6:.4f}")
    print(f"preset_error_ppm = {(frequency / F_OUT - 1) * 1e6:.1f}")

    # Trapezoidal integration runs the ring faster at the window's finer
    # step. Two runs restarted from the preset's end give the difference,
    # which the restart into the window takes back out of the filter.
    ended = restart_lines(corner.folder / f"{accepted}_end.raw", open_loop_stop(), 0.0)
    coarse = restarted_frequency(corner, band, "restart_coarse", FREQUENCY_STEPS, STEP_PERIODS, ended)
    fine = restarted_frequency(corner, band, "restart_fine", JITTER_STEPS, FINE_PERIODS, ended)
    shift = -(fine - coarse) / kvco
    print(f"step_shift_ppm = {(fine / coarse - 1) * 1e6:.1f}")
    print(f"restart_shift_mv = {shift * 1e3:.3f}")
    print(f"cpu_preset_minutes = {cpu_minutes():.1f}")

    # Settling run from a phase step, ring and divider fitted
    timing = Timing(first_edge, PHASE_STEP, round(SETTLE_TIME / T_REF))
    fit = ring_fit(values, band, vctrl)
    settle(corner, vctrl, timing, ring_fit_parameters(fit, vctrl, frequency, first_edge))
    print(f"cpu_settle_minutes = {cpu_minutes():.1f}")

    # Transistor run from the settling run's end phase and state, then the window at 200 steps.
    # The pumps' release moves the filter by some tenths of a mV in both runs, so
    # each run-in starts that far the other way and is in lock once it has passed.
    found, _, settle_errors = settle_figures(corner)
    settled = float(settle_errors[-1])
    print(f"settled_phase_ps = {settled * 1e12:.2f}")
    timing = Timing(first_edge, -settled, LEAD_CYCLES)
    lead_in(corner, band, timing, lead_start(settled_state(corner), settled_state(corner, "released")))
    print(f"cpu_lead_minutes = {cpu_minutes():.1f}")
    restart = restart_lines(corner.folder / "lead_end.raw", timing.end, shift)
    lock_window(corner, band, timing, restart)
    print(f"cpu_window_minutes = {cpu_minutes():.1f}")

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
