# ----------------------------------------------------------------------
# core_deck.py    Corner, core deck text and ngspice runs
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

# ----------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------
F_REF = 50e6
T_REF = 1 / F_REF
DIVIDE = 16
F_OUT = DIVIDE * F_REF

# KLU runs the transients faster than SPARSE 1.3 with the same time points.
# It breaks .noise.
SOLVER = ".options klu"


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
    """A level that moves from start to end (fractions of vdd) at `when` with a 100 ps edge, or stays at start."""
    if when is None:
        return f"DC {start * vdd:g}"
    return f"PWL(0 {start * vdd:g} {when:.6e} {start * vdd:g} {when + 100e-12:.6e} {end * vdd:g})"


def band_levels(band, vdd):
    return [f"DC {((band >> bit) & 1) * vdd:g}" for bit in range(3)]


def pulse_reference(delay, vdd):
    return f"PULSE(0 {vdd:g} {delay:.6e} 200p 200p {T_REF / 2 - 200e-12:.6e} {T_REF:.6e})"


# Logic inputs of bundl_core, each driven through 200 ohm
CORE_CONTROLS = ("bias_en", "vmid_en", "ring_en", "div_rst", "pump_en", "fd_en", "hold", "pre")


def core_deck(corner, title, bands, controls, reference, extra):
    """Transient deck of the core with its stated load.

    `reference` is the delay of a 50 MHz pulse, or the text of a source.
    """
    missing = [name for name in CORE_CONTROLS if name not in controls]
    if missing:
        raise BenchError(f"the core deck drives no {', '.join(missing)}")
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
        source("vrefs", "ref_src", reference if isinstance(reference, str) else pulse_reference(reference, vdd)),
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
        "xcore    vdd 0 ref_in bias_en vmid_en ring_en div_rst pump_en fd_en hold pre",
        "+        band0 band1 band2 clk_out div_i q1 q2 q3 vctrl  bundl_core",
        "",
        "* Stated load: four clkbuf_16 inputs and 200 fF of wire",
    ]
    for index in range(4):
        lines.append(f"xload{index}   clk_out 0 0 vdd_load vdd_load load_out{index}  sky130_fd_sc_hd__clkbuf_16")
    lines += ["cload    clk_out    0  200f", "", "* Analysis", SOLVER]
    lines += extra
    lines.append(".end")
    return "\n".join(lines) + "\n"


PRESET_NODES = ("vctrl", "xcore.cp", "xcore.fd", "xcore.xfilt.p", "xcore.xfilt.c1")


def preset_lines(vctrl):
    return [".ic " + " ".join(f"v({node})={vctrl:.6f}" for node in PRESET_NODES)]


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
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}"
                         + (f", '{found.group(0).strip()}'" if found else "") + f"); see {log}")
    return text


def measured(text, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise BenchError(f"the measure {name} failed or was not printed")
    return float(match.group(1))


def vector(data, name):
    for key in (f"v({name})", name, name.lower()):
        if key in data:
            return data[key]
    raise BenchError(f"{name} is not in the raw file")


def cpu_minutes():
    used = os.times()
    return (used.children_user + used.children_system) / 60

