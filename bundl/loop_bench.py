# ----------------------------------------------------------------------
# loop_bench.py    Locked transistor loop from preset codes
# ----------------------------------------------------------------------
"""Ring measurement, preset, settling run and lock window of the BUNDL core.

Run by sign-off as the command of the loop bench, one corner at a time. The
decks include the corner's header and the cells' netlist that sign-off
writes, so every figure is this corner's and this circuit's.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bundl.edges import crossings
from bundl.jitter import dj_pp, spur_dbc, tie
from bundl.phase import lock_wander, phase_errors, settle_time, step_response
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
SETTLE_TIME = 2e-6
LOCK_CYCLES = 30
FREQUENCY_STEPS = 50
JITTER_STEPS = 200
RING_TOP = 1.6e9
SEGMENT_START = 4e-9
SEGMENT = 18e-9
SEGMENT_SETTLE = 6e-9
SEGMENT_PERIODS = 4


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


def core_deck(corner, title, bands, controls, reference_delay, extra):
    """The core with its stated load, the reference from 500 ohm and the control levels."""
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
        source("vrefs", "ref_src", f"PULSE(0 {vdd:g} {reference_delay:.6e} 200p 200p {T_REF / 2 - 200e-12:.6e} {T_REF:.6e})"),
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
# Ring measurement
# ----------------------------------------------------------------------
def ring_deck(corner, points):
    """One transient that steps the band code and vctrl through the points and measures clk_out in each."""
    vdd = corner.vdd
    controls = {
        "bias_en": f"DC {vdd:g}",
        "vmid_en": "DC 0",
        "ring_en": pwl_step(0, 1, RING_START, vdd),
        "div_rst": pwl_step(1, 0, RELEASE, vdd),
        "pump_en": "DC 0",
        "hold": f"DC {vdd:g}",
        "pre": "DC 0",
    }

    # Band bits and vctrl as steps, one segment a point
    def steps(levels):
        words, level = [f"0 {levels[0]:g}"], levels[0]
        for index, value in enumerate(levels[1:], 1):
            edge = SEGMENT_START + index * SEGMENT
            words += [f"{edge:.4e} {level:g}", f"{edge + 100e-12:.4e} {value:g}"]
            level = value
        return "PWL(" + " ".join(words) + ")"

    bands = [steps([((band >> bit) & 1) * vdd for band, _ in points]) for bit in range(3)]
    extra = [source("vctl", "vctrl", steps([volts for _, volts in points]))]
    stop = SEGMENT_START + len(points) * SEGMENT
    extra += [f".tran 10p {stop:.4e} 0 {1 / (RING_TOP * FREQUENCY_STEPS):.4e}", ".control", "set noaskquit", "run"]
    for index in range(len(points)):
        begin = SEGMENT_START + index * SEGMENT + SEGMENT_SETTLE
        extra.append(f"meas tran span{index} trig v(clk_out) val={vdd / 2:g} rise=1 td={begin:.4e} "
                     f"targ v(clk_out) val={vdd / 2:g} rise={1 + SEGMENT_PERIODS} td={begin:.4e}")
    extra += ["print " + " ".join(f"span{index}" for index in range(len(points))), ".endc"]
    return core_deck(corner, "ring measurement", bands, controls, 0.0, extra)


def measure_ring(corner, points, name):
    text = simulate(corner, name, ring_deck(corner, points))
    return [SEGMENT_PERIODS / measured(text, f"span{index}") for index in range(len(points))]


def choose_band(corner):
    """Band whose ring is nearest 800 MHz at vmid, and the vctrl and gain for 800 MHz there."""
    middle = corner.vdd / 2
    frequencies = measure_ring(corner, [(band, middle) for band in range(8)], "ring_bands")
    for band, frequency in enumerate(frequencies):
        print(f"ring_band{band}_mhz = {frequency / 1e6:.2f}")
    band = int(np.argmin([abs(frequency - F_OUT) for frequency in frequencies]))
    volts = np.array([middle - 0.2, middle, middle + 0.2])
    curve = np.array(measure_ring(corner, [(band, float(v)) for v in volts], "ring_curve"))
    fit = np.polyfit(volts, curve, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, F_OUT])) if abs(r.imag) < 1e-9 and 0.3 < r.real < 1.5]
    if not roots:
        raise BenchError(f"band {band} does not reach 800 MHz between 0.3 and 1.5 V ({curve / 1e6} MHz)")
    vctrl = min(roots, key=lambda r: abs(r - middle))
    kvco = float(np.polyval(np.polyder(fit), vctrl))
    if kvco <= 0:
        raise BenchError(f"the ring's gain is not positive at {vctrl:.3f} V in band {band}")
    return band, vctrl, kvco


# ----------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------
def loop_controls(vdd, pumps):
    release = RELEASE if pumps else None
    return {
        "bias_en": f"DC {vdd:g}",
        "vmid_en": "DC 0",
        "ring_en": pwl_step(0, 1, RING_START, vdd),
        "div_rst": pwl_step(1, 0, RELEASE, vdd),
        "pump_en": pwl_step(0, 1, release, vdd),
        "hold": pwl_step(1, 0, release, vdd),
        "pre": "DC 0",
    }


def first_divided_edge(corner, band, vctrl):
    """Open-loop run from the preset: the first div_i rise after the release, and the ring's frequency."""
    vdd = corner.vdd
    extra = preset_lines(vctrl) + [
        f".tran 10p 42n 0 {1 / (F_OUT * FREQUENCY_STEPS):.4e}",
        ".control", "set noaskquit", "run",
        f"meas tran first_edge when v(div_i)={vdd / 2:g} rise=1 td={RELEASE:.4e}",
        f"meas tran span when v(clk_out)={vdd / 2:g} rise=2 td=20n",
        f"meas tran span_end when v(clk_out)={vdd / 2:g} rise=14 td=20n",
        "print first_edge span span_end", ".endc",
    ]
    text = simulate(corner, "preset", core_deck(corner, "preset check", band_levels(band, vdd), loop_controls(vdd, False), 0.0, extra))
    frequency = 12 / (measured(text, "span_end") - measured(text, "span"))
    return measured(text, "first_edge"), frequency


def settle_end(reference_delay):
    """End of the settling run, 3 ns before a reference edge, so the reference is low and quiet at the restart."""
    return reference_delay + round(SETTLE_TIME / T_REF) * T_REF - 3e-9


def settle(corner, band, vctrl, reference_delay):
    vdd = corner.vdd
    extra = preset_lines(vctrl) + [
        f".tran {settle_end(reference_delay) / 2:.9e} {settle_end(reference_delay):.9e} 0 {1 / (F_OUT * FREQUENCY_STEPS):.4e}",
        ".control", "set noaskquit", "run",
        "write settle.raw v(ref_in) v(div_i) v(vctrl) v(q2) v(clk_out)",
        "* Every node at the end, for the restart; linearize keeps the start, the middle and the end",
        "linearize",
        "write settle_end.raw",
        ".endc",
    ]
    deck = core_deck(corner, "settling run", band_levels(band, vdd), loop_controls(vdd, True), reference_delay, extra)
    simulate(corner, "settle", deck)


def restart_lines(path, at):
    """Initial conditions for every node, from the end of the settling run."""
    data = read_raw(path)
    if "time" not in data or abs(data["time"][-1] - at) > 1e-12:
        raise BenchError(f"{path} does not end at {at:g} s")
    values = {}
    for key, vector in data.items():
        match = re.fullmatch(r"v\((.+)\)", key)
        name = match.group(1) if match else key
        # BSIM body nodes (#body, #dbody, #sbody) can't be named in .ic, and the
        # operating point below the .ic card sets them from their terminals.
        if key == "time" or name.startswith("i(") or re.search(r"#[ds]?body$", name) or name in values:
            continue
        values[name] = float(vector[-1])
    if len(values) < 20:
        raise BenchError(f"{path} holds only {len(values)} node voltages")
    lines, line = [], ".ic"
    for name, volts in sorted(values.items()):
        word = f" v({name})={volts:.9g}"
        if len(line) + len(word) > 200:
            lines.append(line)
            line = ".ic"
        line += word
    lines.append(line)
    return lines


def lock_window(corner, band, reference_delay, restart):
    vdd = corner.vdd
    start = settle_end(reference_delay)
    controls = {name: f"DC {level:g}" for name, level in {
        "bias_en": vdd, "vmid_en": 0, "ring_en": vdd, "div_rst": 0, "pump_en": vdd, "hold": 0, "pre": 0}.items()}
    delay = (reference_delay - start) % T_REF
    length = (LOCK_CYCLES + 2) * T_REF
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


def figures(corner, band, vctrl, kvco):
    vdd = corner.vdd
    settle_data = read_raw(corner.folder / "settle.raw")
    t = settle_data["time"]
    references = crossings(t, vector(settle_data, "ref_in"), vdd / 2, "rise")
    divided = crossings(t, vector(settle_data, "div_i"), vdd / 2, "rise")
    # Pairs start at the first divided edge after the release, and end half a period before the run does
    references = references[(references > divided[0] - T_REF / 2) & (references < t[-1] - T_REF / 2)]
    errors = phase_errors(references, divided, T_REF)
    wander = lock_wander(errors, last=10)
    peak, settling = step_figures(references, errors)

    lock = read_raw(corner.folder / "lock.raw")
    t = lock["time"]
    begin, end = T_REF, T_REF * (LOCK_CYCLES + 1)
    clock = vector(lock, "clk_out")
    rises = crossings(t, clock, vdd / 2, "rise")
    falls = crossings(t, clock, vdd / 2, "fall")
    rises = rises[(rises >= begin) & (rises <= end)]
    falls = falls[(falls > rises[0]) & (falls <= end)]
    count = min(len(rises) - 1, len(falls))
    duty = float(np.mean(falls[:count] - rises[:count]) / np.mean(np.diff(rises)))
    q2_falls = crossings(t, vector(lock, "q2"), vdd / 2, "fall")
    fd_pulses = int(np.sum((q2_falls >= begin) & (q2_falls <= end)))
    window = (t >= begin) & (t <= end)
    vctrl_lock = vector(lock, "vctrl")
    ripple = ripple_amplitude(t[window], vctrl_lock[window], F_REF)
    predicted = predicted_jitter(kvco, ripple, F_REF, DIVIDE)
    current = lock.get("i(vsup)")
    if current is None:
        raise BenchError("the supply current i(vsup) is not in lock.raw")
    power = mean_power(t, np.full_like(t, vdd), current, begin, end)
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    found = {} if settling is None else {"settle_us": settling * 1e6}
    return found | {
        "lock_wander_ps": wander * 1e12,
        "static_error_ps": float(np.mean(errors[-10:])) * 1e12,
        "step_peak": peak,
        "spur_dbc": spur_dbc(rises, F_REF, F_OUT),
        "dj_pp_ps": dj_pp(rises) * 1e12,
        "fd_pulses": fd_pulses,
        "power_mw": power * 1e3,
        "duty_pct": duty * 100,
        "f_lock_mhz": frequency / 1e6,
        "vctrl_lock_v": float(np.mean(vctrl_lock[window])),
        "ripple_mv": ripple * 1e3,
        "spur_pred_dbc": predicted["spur_dbc"],
        "dj_pp_pred_ps": predicted["pp_s"] * 1e12,
        "dj_rms_pred_ps": predicted["rms_s"] * 1e12,
        "band": band,
        "vctrl_preset_v": vctrl,
        "kvco_mhz_per_v": kvco / 1e6,
    }


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    corner = Corner()
    band, vctrl, kvco = choose_band(corner)

    # Preset check
    # The preset is trimmed once by the measured gain, because the filter's
    # nodes start at vctrl while the ring's load differs a little from the
    # ring measurement.
    first_edge, frequency = first_divided_edge(corner, band, vctrl)
    for _ in range(2):
        if abs(frequency / F_OUT - 1) < 0.003:
            break
        vctrl += (F_OUT - frequency) / kvco
        first_edge, frequency = first_divided_edge(corner, band, vctrl)
    print(f"preset_f_mhz = {frequency / 1e6:.3f}")

    # Reference one phase step late
    reference_delay = (first_edge + PHASE_STEP - 100e-12) % T_REF
    settle(corner, band, vctrl, reference_delay)
    restart = restart_lines(corner.folder / "settle_end.raw", settle_end(reference_delay))
    lock_window(corner, band, reference_delay, restart)

    for name, value in figures(corner, band, vctrl, kvco).items():
        print(f"{name} = {value:.6g}")
    used = os.times()
    print(f"cpu_minutes = {(used.children_user + used.children_system) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
