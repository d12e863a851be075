# ----------------------------------------------------------------------
# model_bench.py    Block measurements and loop model at one corner
# ----------------------------------------------------------------------
"""Block benches of the loop model, its parameter file and its figures.

Run by sign-off as the command of the model bench, one corner at a time.
The decks include the corner's header and the cells' netlist that sign-off
writes, so every measured value is this corner's and this circuit's.
"""

import math
import os
import re
import sys

import numpy as np

from bundl.edges import crossings
from bundl.loop_bench import (DIVIDE, F_OUT, T_REF, BenchError, Corner, band_levels, core_deck, measured,
                              simulate, source)
from bundl.loop_equations import NOMINAL_GAIN, filter_impedance, gain_product
from bundl.loop_equations import figures as loop_figures
from bundl.loop_model import (BANDS, ModelError, build, edges, interpolate_pump, paired_errors, pchip, run,
                              voltage_for, write_params)
from bundl.raw import read_raw, read_table

# ----------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------
RING_VOLTS = (1.5, 1.2, None, 0.6, 0.3)
KVCO_SPAN = 0.04
PUMP_VOLTS = (0.5, 0.9, 1.3)
SCOUT_STEP = 10e-12
SCOUT_STOP = 15e-9
RING_STEPS = 50
RING_RISES = (3, 6)
DIVIDER_RELEASE = 10.3e-9
DIVIDER_STOP = 40e-9
PRECHARGE_TEST = 10e-6
LEAK_SETTLE = 10e-6
LEAK_STOP = 40e-6
RELOCK_AT = 3e-6
RELOCK_SPAN = 5
STANDBY = 1e-3
COLD_LIMIT = 100e-6
COLD_AFTER = 2e-6

WIRE_LOADS = [
    ("Cw_r1", "r1", 10), ("Cw_r2", "r2", 10), ("Cw_r3", "r3", 10),
    ("Cw_r1b", "r1b", 10), ("Cw_r2b", "r2b", 10), ("Cw_r3b", "r3b", 10),
    ("Cw_ck", "ck", 5), ("Cw_ckb", "ckb", 5), ("Cw_divi", "div_i", 10), ("Cw_divq", "div_q", 10),
    ("Cw_ibr", "ib_ring", 10), ("Cw_ibp", "ib_pump", 10), ("Cw_ibo", "ib_ota", 10),
]


# ----------------------------------------------------------------------
# Ring, divider and output buffer
# ----------------------------------------------------------------------
def ring_cells(corner, release):
    """Bias, ring, divider and output buffer, with vctrl and the band from sources.

    The detector, the filter and the stated load behind the output buffer
    are left out, because none of them loads the ring: with and without the
    load, band 3 ran within 0.01% at 0.3, 0.9 and 1.5 V at tt, and each
    point costs half as much without it.
    """
    vdd = corner.vdd
    lines = [
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        "* Supplies",
        source("vsup", "vdd", "DC {vdd}"),
        "",
        "* Ring enable and divider reset through 1 kohm",
        source("ven", "en_src", f"PWL(0 0 50p 0 150p {vdd:g})"),
        "ren      en_src     en  1k",
        source("vrst", "rst_src", f"PWL(0 {vdd:g} {release:.6e} {vdd:g} {release + 100e-12:.6e} 0)"),
        "rrst     rst_src    div_rst  1k",
        "",
        "* Band and control voltage",
        source("vb0", "band0", "DC 0"),
        source("vb1", "band1", "DC 0"),
        source("vb2", "band2", "DC 0"),
        source("vctl", "vctrl", "DC 0.9"),
        "",
        "* Cells",
        "xbias    vdd 0 vdd ib_ring ib_pump ib_ota vmid 0  bias",
        "xvco     vdd 0 vctrl ib_ring en band0 band1 band2 ck ckb r1 r2 r3 r1b r2b r3b  vco",
        "xdiv     vdd 0 ck div_rst div_i div_q  divider",
        "xbuf     vdd 0 ckb clk_out  outbuf",
        "",
        "* Pump and OTA bias inputs of the detector",
        "xpump    ib_pump ib_pump 0 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        "xota     ib_ota  ib_ota  0 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        "",
        "* Estimated wire, as in the core",
    ]
    lines += [f"{name:<8} {node:<10} 0  {{{femto}f*wire}}" for name, node, femto in WIRE_LOADS]
    lines.append("")
    return lines


def ring_points_deck(corner, points, title):
    """One transient a point from the stopped ring, each sized from the point before.

    The first point is scouted with a fine step and a long window, and every
    later point takes 50 steps a cycle and nine cycles of the point before
    with margin, so points go from fast to slow.
    """
    vdd = corner.vdd
    lines = [f"* {title}"] + ring_cells(corner, 150e-12)
    lines += [".control", "set num_threads=1", "option noinit"]

    def point_lines(band, volts, name, step, stop):
        words = [f"alter vb{bit} dc = {((band >> bit) & 1) * vdd:g}" for bit in range(3)]
        words += [f"alter vctl dc = {volts:.6f}"]
        words += [step, stop, "tran $&step $&stop 0 $&step",
                  "let start = -1", "let finish = -1",
                  f"meas tran start when v(ck)={vdd / 2:g} rise={RING_RISES[0]}",
                  f"meas tran finish when v(ck)={vdd / 2:g} rise={RING_RISES[1]}",
                  "let span = -1",
                  "if start > 0",
                  "  if finish > start",
                  "    let span = finish - start",
                  "  end",
                  "end",
                  "let cycle = span/%d" % (RING_RISES[1] - RING_RISES[0]),
                  f"echo \"{name} = $&cycle\"",
                  "if cycle > 0",
                  "  set period = \"$&cycle\"",
                  "end",
                  "destroy all"]
        return words

    band, volts = points[0]
    lines += point_lines(band, volts, "scout", f"let step = {SCOUT_STEP:.4e}", f"let stop = {SCOUT_STOP:.4e}")
    for index, (band, volts) in enumerate(points):
        lines += point_lines(band, volts, f"period{index}", f"let step = $period/{RING_STEPS}",
                             f"let stop = 700p + 1.3*{RING_RISES[1] + 0.5}*$period")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_points(corner, points, name):
    text = simulate(corner, name, ring_points_deck(corner, points, name))
    if measured(text, "scout") <= 0:
        raise BenchError(f"{name}: the ring gave no {RING_RISES[1]} cycles in the scout window")
    frequencies = []
    for index, (band, volts) in enumerate(points):
        period = measured(text, f"period{index}")
        if period <= 0:
            raise BenchError(f"{name}: no frequency for band {band} at {volts} V")
        frequencies.append(1 / period)
    return frequencies


def ring_table(corner):
    """Frequencies of every band over RING_VOLTS (None is vmid), fast to slow."""
    points = [(band, corner.vdd / 2 if volts is None else volts) for band in range(BANDS) for volts in RING_VOLTS]
    hertz = measure_points(corner, points, "ring_table")
    table = {band: ([], []) for band in range(BANDS)}
    for (band, volts), frequency in zip(points, hertz):
        table[band][0].append(volts)
        table[band][1].append(frequency)
    return {band: (np.array(v[::-1]), np.array(f[::-1])) for band, (v, f) in table.items()}


def choose_band(corner, table):
    """Band nearest 800 MHz at vmid, its vctrl for 800 MHz and its Kvco there."""
    middle = corner.vdd / 2
    at_middle = [pchip(*table[band], middle)[0] for band in range(BANDS)]
    band = int(np.argmin([abs(f - F_OUT) for f in at_middle]))
    volts, hertz = table[band]
    v800 = voltage_for(volts, hertz, F_OUT, volts[0], volts[-1])
    if v800 is None:
        raise BenchError(f"band {band} does not reach 800 MHz between {volts[0]} and {volts[-1]} V")
    near = [v800 + KVCO_SPAN, v800, v800 - KVCO_SPAN]
    found = measure_points(corner, [(band, v) for v in near], "ring_kvco")
    fit = np.polyfit(near, found, 2)
    kvco = float(np.polyval(np.polyder(fit), v800))
    if kvco <= 0:
        raise BenchError(f"the ring's gain is not positive at {v800:.3f} V in band {band}")

    # The close points join the band's curve
    merged = sorted(list(zip(volts, hertz)) + list(zip(near, found)))
    keep = [merged[0]]
    for point in merged[1:]:
        if point[0] - keep[-1][0] > 0.01:
            keep.append(point)
    table[band] = (np.array([v for v, _ in keep]), np.array([f for _, f in keep]))
    return band, v800, kvco, at_middle


# ----------------------------------------------------------------------
# Divider release
# ----------------------------------------------------------------------
def divider_timing(corner, band, vctrl):
    """Ring cycles and delays from the retiming ring edge to the first divided edges."""
    vdd = corner.vdd
    lines = ["* divider release"] + ring_cells(corner, DIVIDER_RELEASE)
    bits = band_levels(band, vdd)
    lines = [re.sub(r"^(vb(\d)\s+band\d\s+0\s+)DC 0$", lambda m: m.group(1) + bits[int(m.group(2))], line)
             for line in lines]
    lines = [re.sub(r"^(vctl\s+vctrl\s+0\s+)DC 0.9$", lambda m: m.group(1) + f"DC {vctrl:.6f}", line)
             for line in lines]
    lines += [f".tran 10p {DIVIDER_STOP:.4e} 0 {1 / (F_OUT * RING_STEPS):.4e}", ".control",
              "set num_threads=1", "run", "write divider.raw v(ck) v(div_i) v(div_q) v(div_rst)", ".endc", ".end"]
    simulate(corner, "divider", "\n".join(lines) + "\n")
    data = read_raw(corner.folder / "divider.raw")
    t = data["time"]
    half = vdd / 2
    release = crossings(t, data["div_rst"], half, "fall")
    if len(release) != 1:
        raise BenchError(f"the divider reset crossed {half} V {len(release)} times")
    return divider_counts(crossings(t, data["ck"], half, "rise"), release[0],
                          crossings(t, data["div_q"], half, "fall"), crossings(t, data["div_i"], half, "rise"))


def divider_counts(ring_rises, release, q_falls, i_rises):
    """div_first and the two delays from the ring's rising edges and the first divided edges.

    The first ring edge after the release retimes it. div_q falls
    div_first cycles and div_delay_q later, and div_i rises 12 cycles
    after that plus div_delay_i, with both delays kept positive. Also
    returns the time from the release to the first div_i rise.
    """
    after = ring_rises[ring_rises > release]
    q_falls, i_rises = q_falls[q_falls > release], i_rises[i_rises > release]
    if len(after) < 20 or not len(q_falls) or not len(i_rises):
        raise BenchError("the divider gave no div_q fall or div_i rise after its release")
    period = float(np.mean(np.diff(after[:20])))
    to_q = q_falls[0] - after[0]
    to_i = i_rises[0] - after[0]
    first = math.floor(min(to_q, to_i - 12 * period) / period)
    if first < 0:
        raise BenchError(f"the divider's first edges come too early ({to_q * 1e9:.3f} ns after the retiming edge)")
    return {"div_first": float(first), "div_delay_q": to_q - first * period,
            "div_delay_i": to_i - (first + 12) * period}, i_rises[0] - release


# ----------------------------------------------------------------------
# Pump currents and FD delay
# ----------------------------------------------------------------------
# Q3 takes Q1 from the reference edge before the one that raises Q2,
# because Q1 changes just after Q2's clock edge, so div_i is high at
# 5 ns for Q3 to rise at 25 ns.
PUMP_SEQUENCE = [
    # time (ns), ref, div_i, div_q
    (0, 0, 1, 0), (5, 1, 1, 0), (15, 0, 1, 0), (20, 0, 1, 1), (25, 1, 1, 1), (30, 1, 0, 1),
    (55, 0, 0, 1), (60, 0, 1, 1), (85, 0, 0, 0), (90, 1, 0, 0), (120, 0, 0, 0), (125, 0, 0, 1),
    (130, 1, 0, 1), (135, 1, 0, 0), (140, 0, 0, 0), (150, 1, 0, 0),
]
PUMP_WINDOWS = {"pd_up": (40e-9, 54e-9), "pd_dn": (70e-9, 84e-9),
                "fd_up": (100e-9, 119e-9), "fd_dn": (160e-9, 179e-9)}
PUMP_STOP = 182e-9


def pwl(column, vdd, edge):
    words = []
    level = PUMP_SEQUENCE[0][column]
    for time, *levels in PUMP_SEQUENCE:
        value = levels[column - 1]
        at = time * 1e-9
        if at == 0:
            words.append(f"0 {value * vdd:g}")
        elif value != level:
            words += [f"{at:.4e} {level * vdd:g}", f"{at + edge:.4e} {value * vdd:g}"]
        level = value
    return "PWL(" + " ".join(words) + ")"


def pump_deck(corner):
    vdd = corner.vdd
    lines = [
        "* pump currents",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        "* Supplies",
        source("vsup", "vdd", "DC {vdd}"),
        "",
        "* Reference from 500 ohm with 200 ps edges, divided clocks through 200 ohm",
        source("vrefs", "ref_src", pwl(1, vdd, 200e-12)),
        "rref     ref_src    ref_in  500",
        source("vdi", "divi_src", pwl(2, vdd, 100e-12)),
        "rdi      divi_src   div_i   200",
        source("vdq", "divq_src", pwl(3, vdd, 100e-12)),
        "rdq      divq_src   div_q   200",
        source("vpe", "pe_src", f"DC {vdd:g}"),
        "rpe      pe_src     pump_en 200",
        "",
        "* Pump outputs and the sensed filter voltage",
        source("vcp", "cp", "DC 0.9"),
        source("vfd", "fd", "DC 0.9"),
        source("vsn", "vsense", "DC 0.9"),
        "",
        "* Cells; the stopped ring loads ib_ring",
        "xbias    vdd 0 vdd ib_ring ib_pump ib_ota vmid 0  bias",
        "xvco     vdd 0 vsense ib_ring 0 0 0 0 ck ckb r1 r2 r3 r1b r2b r3b  vco",
        "xdet     vdd 0 ref_in div_i div_q pump_en ib_pump ib_ota vsense cp fd q2 q3  detector",
        "Cw_divi  div_i      0  {10f*wire}",
        "Cw_divq  div_q      0  {10f*wire}",
        "Cw_ref   ref_in     0  {10f*wire}",
        "Cw_ibr   ib_ring    0  {10f*wire}",
        "Cw_ibp   ib_pump    0  {10f*wire}",
        "Cw_ibo   ib_ota     0  {10f*wire}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, volts in enumerate(PUMP_VOLTS):
        lines += [f"alter vcp dc = {volts:g}", f"alter vfd dc = {volts:g}", f"alter vsn dc = {volts:g}",
                  f"tran 20p {PUMP_STOP:.4e} 0 0.2n"]
        for name, (begin, end) in PUMP_WINDOWS.items():
            probe = "vcp" if name.startswith("pd") else "vfd"
            lines.append(f"meas tran {name}_{index} avg i({probe}) from={begin:.4e} to={end:.4e}")
        lines += [f"meas tran fdfall_{index} trig v(ref_in) val={vdd / 2:g} rise=1 td=85n "
                  f"targ v(q2) val={vdd / 2:g} fall=1 td=85n",
                  f"meas tran fdrise_{index} trig v(ref_in) val={vdd / 2:g} rise=1 td=125n "
                  f"targ v(q2) val={vdd / 2:g} rise=1 td=125n",
                  f"meas tran q3up_{index} find v(q3) at=110n",
                  f"meas tran q3dn_{index} find v(q3) at=170n",
                  "print " + " ".join(f"{name}_{index}" for name in PUMP_WINDOWS)
                  + f" fdfall_{index} fdrise_{index} q3up_{index} q3dn_{index}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(corner):
    """PD and FD pump currents (magnitudes) at each PUMP_VOLTS, and the FD's delay."""
    text = simulate(corner, "pumps", pump_deck(corner))
    values, delays = {}, []
    for index, volts in enumerate(PUMP_VOLTS):
        values[f"pump_v_{index}"] = volts
        # A source's current is positive into its + node, so a pump that
        # drives the node reads positive.
        values[f"pd_up_{index}"] = measured(text, f"pd_up_{index}")
        values[f"pd_dn_{index}"] = -measured(text, f"pd_dn_{index}")
        values[f"fd_up_{index}"] = measured(text, f"fd_up_{index}")
        values[f"fd_dn_{index}"] = -measured(text, f"fd_dn_{index}")
        if measured(text, f"q3up_{index}") < corner.vdd / 2 or measured(text, f"q3dn_{index}") > corner.vdd / 2:
            raise BenchError(f"the FD sequence did not set Q3 high then low at {volts} V")
        delays += [measured(text, f"fdfall_{index}"), measured(text, f"fdrise_{index}")]
    for name, value in values.items():
        if not name.startswith("pump_v") and value <= 0:
            raise BenchError(f"{name} is {value * 1e6:.3f} uA, not a current in its pumping direction")
    values["fd_delay"] = float(np.mean(delays))
    return values


# ----------------------------------------------------------------------
# Filter elements and precharge
# ----------------------------------------------------------------------
def filter_deck(corner):
    vdd = corner.vdd
    lines = [
        "* filter elements",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        source("vsup", "vdd", "DC {vdd}"),
        source("vhold", "hold", "DC 0"),
        source("vpre", "pre", f"DC {vdd:g}"),
        "* Test current into cp; 1 Tohm to a 0.9 V source gives the floating filter its operating point",
        "iin      0          cp  DC 0 AC 1",
        "rbias    vctrl      vbias  1e12",
        source("vbias", "vbias", "DC 0.9"),
        "",
        "xbias    vdd 0 vdd ib_ring ib_pump ib_ota vmid vdd  bias",
        "xfilt    vdd 0 cp fd vctrl hold pre vmid  filter",
        "xring    ib_ring ib_ring 0 0  sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=1 m=1",
        "xpump    ib_pump ib_pump 0 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        "xota     ib_ota  ib_ota  0 0  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1",
        "Cw_cp    cp         0  {20f*wire}",
        "Cw_fd    fd         0  {20f*wire}",
        "Cw_vctrl vctrl      0  {20f*wire}",
        "Cw_vmid  vmid       0  {20f*wire}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let level = v(xfilt.c1)",
        "echo \"vmid_level = $&level\"",
        f"alter iin dc = {PRECHARGE_TEST:g}",
        "op",
        "let level = v(xfilt.c1)",
        "echo \"vmid_loaded = $&level\"",
        "alter iin dc = 0",
        "alter vpre dc = 0",
        "ac dec 10 10k 100meg",
        "wrdata filter_ac.txt real(v(cp)) imag(v(cp)) real(v(xfilt.p)) imag(v(xfilt.p)) "
        "real(v(xfilt.c1)) imag(v(xfilt.c1)) real(v(vctrl)) imag(v(vctrl))",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_elements(corner):
    """R1, C1, C2, R2, C3 fitted to the filter's AC response, and the precharge path."""
    text = simulate(corner, "filter", filter_deck(corner))
    names = ["cp_r", "cp_i", "p_r", "p_i", "c1_r", "c1_i", "out_r", "out_i"]
    table = read_table(corner.folder / "filter_ac.txt", names)
    nodes = {name: table[f"{name}_r"] + 1j * table[f"{name}_i"] for name in ("p", "c1", "out")}
    values, worst = fit_filter(table["time"], nodes["p"], nodes["c1"], nodes["out"])
    level = measured(text, "vmid_level")
    values |= {"r_pre": (measured(text, "vmid_loaded") - level) / PRECHARGE_TEST, "vmid": level}
    if not values["r_pre"] > 0:
        raise BenchError(f"the precharge path measured {values['r_pre']:g} ohm")
    return values, worst


def fit_filter(frequency, p, c1_node, out):
    """Filter elements from the node voltages for 1 A into cp, and the fit's worst error.

    The test current charges C2 (with cp), C1 and C3, which a least-squares
    fit over every frequency gives. R1 and R2 follow from the current into
    C1 and C3 between 100 kHz and 30 MHz. The error is the largest relative
    difference between the fitted and the measured transimpedance to vctrl.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    rows = np.concatenate([np.column_stack([(s * node).real for node in (p, c1_node, out)]),
                           np.column_stack([(s * node).imag for node in (p, c1_node, out)])])
    right = np.concatenate([np.ones(len(s)), np.zeros(len(s))])
    (c2, c1, c3), *_ = np.linalg.lstsq(rows, right, rcond=None)
    band = (np.abs(s) >= 2 * np.pi * 100e3) & (np.abs(s) <= 2 * np.pi * 30e6)
    if np.sum(band) < 3:
        raise BenchError("the filter's AC table has fewer than 3 points between 100 kHz and 30 MHz")
    r1 = float(np.mean(((p - c1_node) / (s * c1 * c1_node)).real[band]))
    r2 = float(np.mean(((p - out) / (s * c3 * out)).real[band]))
    values = {"r1": r1, "c1": float(c1), "c2": float(c2), "r2": r2, "c3": float(c3)}
    for name, value in values.items():
        if not value > 0:
            raise BenchError(f"the filter fit gave {name} = {value:g}")
    model = filter_impedance(s, r1, float(c1), float(c2), r2, float(c3))
    return values, float(np.max(np.abs(model / out - 1)))


# ----------------------------------------------------------------------
# Hold-node leakage in standby
# ----------------------------------------------------------------------
def leakage_deck(corner, band, vctrl, vmid_on):
    vdd = corner.vdd
    controls = {"bias_en": f"DC {vdd:g}", "vmid_en": f"DC {vdd if vmid_on else 0:g}", "ring_en": "DC 0",
                "div_rst": f"DC {vdd:g}", "pump_en": "DC 0", "hold": f"DC {vdd:g}", "pre": "DC 0"}
    nodes = ("vctrl", "xcore.cp", "xcore.fd", "xcore.xfilt.p", "xcore.xfilt.c1")
    extra = [
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-9",
        ".ic " + " ".join(f"v({node})={vctrl:.6f}" for node in nodes),
        f".tran 10n {LEAK_STOP:.4e} 0 100n",
        ".control", "set num_threads=1", "run",
        "write leak.raw v(vctrl) v(xcore.xfilt.c1) v(xcore.xfilt.p) v(xcore.cp)", ".endc",
    ]
    # The reference is held low: in standby it only toggles switches
    # between nodes that the OTA holds, and its edges would cost the run
    # thousands of short steps.
    return core_deck(corner, "hold leakage in standby", band_levels(band, vdd), controls, "DC 0", extra)


def leakage(corner, band, vctrl, total_c):
    """Leakage onto the held filter, C times dV/dt, with vmid off and on; the larger one is used."""
    found = {}
    for name, vmid_on in (("vmid_off", False), ("vmid_on", True)):
        simulate(corner, f"leak_{name}", leakage_deck(corner, band, vctrl, vmid_on))
        data = read_raw(corner.folder / "leak.raw")
        (corner.folder / "leak.raw").rename(corner.folder / f"leak_{name}.raw")
        t = data["time"]
        window = t >= LEAK_SETTLE
        if np.sum(window) < 10:
            raise BenchError(f"leak_{name}: only {np.sum(window)} points after settling")
        slopes = [np.polyfit(t[window], data[node][window], 1)[0] for node in ("vctrl", "xcore.xfilt.c1")]
        found[name] = total_c * float(np.mean(slopes))
    return worst_leak(found), found


def worst_leak(found):
    """The leakage of larger magnitude, with its sign."""
    if not found:
        raise BenchError("no leakage was measured")
    return max(found.values(), key=abs)


# ----------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------
def relock_error(lines, locked_error):
    """Worst phase errors over the reference cycles around 3 us after the exit.

    Returns the error of largest magnitude and the time of its cycle after
    the exit, and the largest departure from the locked phase before
    standby (locked_error).
    """
    references, divided, marks = edges(lines)
    for name in ("exit", "release"):
        if name not in marks:
            raise BenchError(f"the relock run printed no '{name}' mark")
    after = references[references > marks["release"]]
    times, errors = paired_errors(after, divided[divided > marks["release"] - T_REF / 2])
    offset = times - marks["exit"]
    near = np.flatnonzero(np.abs(offset - RELOCK_AT) <= (RELOCK_SPAN + 0.5) * T_REF)
    if len(near) < 2 * RELOCK_SPAN:
        raise BenchError(f"the relock run has only {len(near)} paired cycles around 3 us")
    index, value = worst_error(errors[near])
    _, shift = worst_error(errors[near] - locked_error)
    return value, float(offset[near][index]), shift


def worst_error(errors):
    """Index and value of the error of largest magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise BenchError("no phase errors to take the worst of")
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


def locked_phase(lines, before):
    references, divided, _ = edges(lines)
    references = references[references < before]
    times, errors = paired_errors(references, divided[divided < before + T_REF / 2])
    if len(errors) < 10:
        raise BenchError("the relock run printed fewer than 10 locked cycles before standby")
    return float(np.mean(errors[-10:])), float(np.ptp(errors[-10:]))


def cold_figures(lines):
    """Time from the reset release to the lock flag, and the phase error 2 us later."""
    references, divided, marks = edges(lines)
    if "reset" not in marks:
        raise BenchError("the cold start printed no 'reset' mark")
    if "lock" not in marks:
        return {}
    found = {"cold_lock_us": (marks["lock"] - marks["reset"]) * 1e6}
    late = references > marks["lock"] + COLD_AFTER - 10.5 * T_REF
    _, errors = paired_errors(references[late], divided[divided > marks["lock"]])
    found["cold_error_ps"] = float(np.max(np.abs(errors[-10:]))) * 1e12
    return found


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def show(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def measure_blocks(corner):
    """Model parameters of this corner, and the lock band, vctrl and Kvco with the other findings.

    It prints nothing, so that the loop bench can make its own parameter
    file with write_params.
    """
    values = {"vdd": corner.vdd}
    table = ring_table(corner)
    band, v800, kvco, at_middle = choose_band(corner, table)
    for index in range(BANDS):
        volts, hertz = table[index]
        values[f"ring_points_{index}"] = len(volts)
        for k, (v, f) in enumerate(zip(volts, hertz)):
            values[f"ring_v_{index}_{k}"] = float(v)
            values[f"ring_f_{index}_{k}"] = float(f)
    divider, first_edge = divider_timing(corner, band, v800)
    values |= divider
    values |= pump_currents(corner)
    elements, fit_error = filter_elements(corner)
    values |= elements
    total_c = values["c1"] + values["c2"] + values["c3"]
    leak, leaks = leakage(corner, band, v800, total_c)
    values["leak"] = leak
    found = {"band": band, "vctrl_800": v800, "kvco": kvco, "fit_error": fit_error, "leaks": leaks,
             "first_edge": first_edge, "at_middle": at_middle}
    return values, found


def main():
    corner = Corner()
    values, found = measure_blocks(corner)
    band, v800, kvco = found["band"], found["vctrl_800"], found["kvco"]
    params = corner.folder / f"params_{corner.name}.txt"
    write_params(params, dict(sorted(values.items(), key=lambda item: parameter_order(item[0]))), [
        f"BUNDL loop model parameters, corner {corner.name}, {os.environ.get('SIGNOFF_TEMP', '?')} C, "
        f"made by the model bench in {corner.folder}",
    ])

    # Measured quantities; the PD's gain takes the mean of UP and DN at the lock voltage
    for index, frequency in enumerate(found["at_middle"]):
        show(f"ring_band{index}_mhz", frequency / 1e6)
    icp = (interpolate_pump(values, "pd_up", v800) + interpolate_pump(values, "pd_dn", v800)) / 2
    show("band", band)
    show("vctrl_800_v", v800)
    show("kvco_mhz_per_v", kvco / 1e6)
    show("pd_up_ua", interpolate_pump(values, "pd_up", v800) * 1e6)
    show("pd_dn_ua", interpolate_pump(values, "pd_dn", v800) * 1e6)
    show("fd_up_ua", interpolate_pump(values, "fd_up", v800) * 1e6)
    show("fd_dn_ua", interpolate_pump(values, "fd_dn", v800) * 1e6)
    for index, volts in enumerate(PUMP_VOLTS):
        tag = f"{volts:.1f}".replace(".", "p")
        for kind in ("pd_up", "pd_dn", "fd_up", "fd_dn"):
            show(f"{kind}_{tag}_ua", values[f"{kind}_{index}"] * 1e6)
    show("fd_delay_ps", values["fd_delay"] * 1e12)
    for name in ("r1", "r2", "r_pre"):
        show(f"{name}_kohm", values[name] / 1e3)
    for name in ("c1", "c2", "c3"):
        show(f"{name}_pf", values[name] * 1e12)
    show("filter_fit_error_pct", found["fit_error"] * 100)
    show("vmid_v", values["vmid"])
    for name, leak in found["leaks"].items():
        show(f"leak_{name}_na", leak * 1e9)
    show("leak_na", values["leak"] * 1e9)
    show("div_first_cycles", values["div_first"])
    show("div_delay_i_ps", values["div_delay_i"] * 1e12)
    show("div_delay_q_ps", values["div_delay_q"] * 1e12)
    show("div_first_edge_ns", found["first_edge"] * 1e9)

    # Loop equations
    loop = loop_figures(icp, kvco, values["r1"], values["c1"], values["c2"], values["r2"], values["c3"],
                        DIVIDE, T_REF / 2)
    show("pm_deg", loop["pm_deg"])
    show("bw_mhz", loop["bw_hz"] / 1e6)
    show("unity_mhz", loop["unity_hz"] / 1e6)
    product = gain_product(icp, values["r1"], kvco)
    show("gain_product", product)
    show("gain_ratio", product / NOMINAL_GAIN)

    # SystemVerilog model
    try:
        binary = build(corner.folder / "model")
        lines = run(binary, params, ["+mode=relock", f"+band={band}", f"+vctrl={v800:.6f}",
                                     f"+standby_us={STANDBY * 1e6:g}"], corner.folder / "relock.log")
        marks = edges(lines)[2]
        locked, wander = locked_phase(lines, marks["entry"])
        error, when, shift = relock_error(lines, locked)
    except ModelError as failure:
        raise BenchError(str(failure)) from None
    show("locked_error_ps", locked * 1e12)
    show("locked_wander_ps", round(wander * 1e12, 3))
    show("relock_error_ps", abs(error) * 1e12)
    show("relock_worst_at_us", when * 1e6)
    show("relock_shift_ps", abs(shift) * 1e12)

    # Cold start with the logic; a logic that does not build yet leaves the row unmeasured
    try:
        cold = build(corner.folder / "model", cold=True)
    except ModelError as failure:
        print(f"note: no cold start, because the logic did not build ({failure})", file=sys.stderr)
        cold = None
    if cold is not None:
        try:
            lines = run(cold, params, [f"+limit_us={COLD_LIMIT * 1e6:g}"], corner.folder / "cold.log")
        except ModelError as failure:
            raise BenchError(str(failure)) from None
        start = cold_figures(lines)
        for name, value in start.items():
            show(name, value)
        if "cold_lock_us" not in start:
            print(f"note: the cold start did not lock within {COLD_LIMIT * 1e6:g} us", file=sys.stderr)

    used = os.times()
    show("cpu_minutes", (used.children_user + used.children_system) / 60, 3)


def parameter_order(name):
    match = re.match(r"ring_(points|v|f)_(\d)(?:_(\d+))?$", name)
    if match:
        return (2, int(match.group(2)), int(match.group(3) or -1), match.group(1))
    match = re.match(r"(pump_v|pd_up|pd_dn|fd_up|fd_dn)_(\d)$", name)
    if match:
        return (1, 0, int(match.group(2)), match.group(1))
    return (0, 0, 0, name)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
