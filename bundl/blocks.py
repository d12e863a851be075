# ----------------------------------------------------------------------
# blocks.py    Block measurements of the loop model at one corner
# ----------------------------------------------------------------------

import math
import re

import numpy as np

from bundl.core_deck import (F_OUT, SOLVER, BenchError, band_levels, core_deck, measured,
                             preset_lines, simulate, source)
from bundl.edges import crossings
from bundl.loop_equations import filter_impedance
from bundl.loop_model import BANDS, voltage_for
from bundl.raw import read_raw, read_table

# ----------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------
CURVE_VOLTS = (1.5, 1.2, 0.6, 0.3)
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

    The detector, filter and stated load are left out: they moved the ring by
    under 0.01% at tt, and each point costs half as much without them.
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
    lines += ["", "* Analysis", SOLVER]
    return lines


def ring_points_deck(corner, points, title, seeds=None):
    """One transient a point from the stopped ring, each sized from the period before.

    A point takes 50 steps a cycle and nine cycles of the period before with
    margin, so points go from fast to slow. That period is the point before,
    or the point's seed where `seeds` gives one. A first point without a seed
    is scouted with a fine step and a long window.
    """
    vdd = corner.vdd
    seeds = seeds or [None] * len(points)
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

    if seeds[0] is None:
        band, volts = points[0]
        lines += point_lines(band, volts, "scout", f"let step = {SCOUT_STEP:.4e}", f"let stop = {SCOUT_STOP:.4e}")
    for index, ((band, volts), seed) in enumerate(zip(points, seeds)):
        if seed is not None:
            lines.append(f"set period = \"{seed:.6e}\"")
        lines += point_lines(band, volts, f"period{index}", f"let step = $period/{RING_STEPS}",
                             f"let stop = 700p + 1.3*{RING_RISES[1] + 0.5}*$period")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_points(corner, points, name, seeds=None):
    text = simulate(corner, name, ring_points_deck(corner, points, name, seeds))
    if not (seeds and seeds[0]) and measured(text, "scout") <= 0:
        raise BenchError(f"{name}: the ring gave no {RING_RISES[1]} cycles in the scout window")
    frequencies = []
    for index, (band, volts) in enumerate(points):
        period = measured(text, f"period{index}")
        if period <= 0:
            raise BenchError(f"{name}: no frequency for band {band} at {volts} V")
        frequencies.append(1 / period)
    return np.array(frequencies)


def merge_points(volts, hertz, more_volts, more_hertz):
    """One curve of increasing voltage from two sets of points, dropping any within 10 mV of a kept one."""
    merged = sorted(zip(list(volts) + list(more_volts), list(hertz) + list(more_hertz)))
    keep = [merged[0]]
    for point in merged[1:]:
        if point[0] - keep[-1][0] > 0.01:
            keep.append(point)
    return np.array([v for v, _ in keep]), np.array([f for _, f in keep])


def scaled_curves(volts, hertz, band, at_middle):
    """Every band's curve from the lock band's, scaled by the ratio of their measured frequencies at vmid.

    A band changes the ring's load capacitance at the same current, so its
    curve is the lock band's times a constant.
    """
    if len(at_middle) != BANDS or min(at_middle) <= 0:
        raise BenchError(f"the band table needs {BANDS} positive frequencies at vmid")
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    return {index: (volts.copy(), hertz * at_middle[index] / at_middle[band]) for index in range(BANDS)}


def ring_curves(corner):
    """Every band's frequency at vmid, the lock band, its vctrl and Kvco for 800 MHz, and every band's curve.

    The band nearest 800 MHz at vmid is measured over CURVE_VOLTS and at
    KVCO_SPAN about its 800 MHz point, and the other bands take its curve
    scaled to their own point at vmid.
    """
    middle = corner.vdd / 2
    at_middle = measure_points(corner, [(band, middle) for band in range(BANDS)], "ring_bands")
    band = int(np.argmin(np.abs(at_middle - F_OUT)))
    period = 1 / at_middle[band]

    # Lock band, the points below vmid sized from its period there
    seeds = [None] * len(CURVE_VOLTS)
    seeds[next(index for index, volts in enumerate(CURVE_VOLTS) if volts < middle)] = period
    found = measure_points(corner, [(band, volts) for volts in CURVE_VOLTS], "ring_curve", seeds)
    volts, hertz = merge_points([middle], [at_middle[band]], CURVE_VOLTS, found)
    v800 = voltage_for(volts, hertz, F_OUT, volts[0], volts[-1])
    if v800 is None:
        raise BenchError(f"band {band} does not reach 800 MHz between {volts[0]} and {volts[-1]} V")

    # Close points about 800 MHz, then 800 MHz and Kvco from their quadratic
    near = [v800 + KVCO_SPAN, v800, v800 - KVCO_SPAN]
    close = measure_points(corner, [(band, v) for v in near], "ring_kvco", [1 / F_OUT, None, None])
    fit = np.polyfit(near, close, 2)
    v800 = close_root(fit, v800, KVCO_SPAN)
    kvco = float(np.polyval(np.polyder(fit), v800))
    if kvco <= 0:
        raise BenchError(f"the ring's gain is not positive at {v800:.3f} V in band {band}")
    volts, hertz = merge_points(volts, hertz, near, close)
    return band, v800, kvco, at_middle, scaled_curves(volts, hertz, band, at_middle)


def close_root(fit, guess, span):
    """Voltage within `span` of `guess` where the quadratic `fit` gives 800 MHz."""
    roots = np.roots(np.array(fit, dtype=float) - np.array([0.0, 0.0, F_OUT]))
    roots = [float(root.real) for root in roots if abs(root.imag) < 1e-9 * max(1.0, abs(root)) and
             abs(root.real - guess) <= span]
    if not roots:
        raise BenchError(f"the close points give no 800 MHz within {span * 1e3:g} mV of {guess:.4f} V")
    return min(roots, key=lambda root: abs(root - guess))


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
# Q3 takes the inverse of Q1 at each reference edge while Q2 is high, so
# the FD's sign comes from div_i at the last in-window edge before each
# exit: low at 25 ns for up from 90 ns, and high at 130 ns for down from
# 150 ns. Q1 reaches Q3 one or more cycles after it was sampled, and
# div_i and div_q change at least 5 ns away from every reference edge, so
# the sign does not hang on a race at any corner. fd_en rises at 60 ns and
# is retimed by the edge at 90 ns, where the first FD window starts, so
# the FD pump never runs from the flops' power-up state.
PUMP_SEQUENCE = [
    # time (ns), ref, div_i, div_q, fd_en
    (0, 0, 1, 0, 0), (5, 1, 1, 0, 0), (10, 1, 0, 0, 0), (15, 0, 0, 0, 0), (20, 0, 0, 1, 0),
    (25, 1, 0, 1, 0), (55, 0, 0, 1, 0), (60, 0, 1, 1, 1), (85, 0, 0, 0, 1), (90, 1, 0, 0, 1),
    (120, 0, 0, 0, 1), (123, 0, 1, 0, 1), (125, 0, 1, 1, 1), (130, 1, 1, 1, 1), (135, 1, 1, 0, 1),
    (140, 0, 1, 0, 1), (150, 1, 1, 0, 1),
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
        "* Reference from 500 ohm with 200 ps edges, divided clocks and enables through 200 ohm",
        source("vrefs", "ref_src", pwl(1, vdd, 200e-12)),
        "rref     ref_src    ref_in  500",
        source("vdi", "divi_src", pwl(2, vdd, 100e-12)),
        "rdi      divi_src   div_i   200",
        source("vdq", "divq_src", pwl(3, vdd, 100e-12)),
        "rdq      divq_src   div_q   200",
        source("vpe", "pe_src", f"DC {vdd:g}"),
        "rpe      pe_src     pump_en 200",
        source("vfe", "fe_src", pwl(4, vdd, 100e-12)),
        "rfe      fe_src     fd_en   200",
        "",
        "* Pump outputs and the sensed filter voltage",
        source("vcp", "cp", "DC 0.9"),
        source("vfd", "fd", "DC 0.9"),
        source("vsn", "vsense", "DC 0.9"),
        "",
        "* Cells",
        "xbias    vdd 0 vdd ib_ring ib_pump ib_ota vmid 0  bias",
        "xdet     vdd 0 ref_in div_i div_q pump_en fd_en ib_pump ib_ota vsense cp fd q1 q2 q3  detector",
        "",
        "* Ring's reference diode, its only DC load on ib_ring. The stopped ring",
        "* itself made the trapezoidal rule ring on its control node at slow.",
        "xring    ib_ring ib_ring 0 0  sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=1 m=1",
        "",
        "* Estimated wire",
        "Cw_divi  div_i      0  {10f*wire}",
        "Cw_divq  div_q      0  {10f*wire}",
        "Cw_ref   ref_in     0  {10f*wire}",
        "Cw_ibr   ib_ring    0  {10f*wire}",
        "Cw_ibp   ib_pump    0  {10f*wire}",
        "Cw_ibo   ib_ota     0  {10f*wire}",
        "",
        "* Analysis",
        SOLVER,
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
                "div_rst": f"DC {vdd:g}", "pump_en": "DC 0", "fd_en": "DC 0", "hold": f"DC {vdd:g}",
                "pre": "DC 0"}
    extra = [
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-9",
        *preset_lines(vctrl),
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
# All blocks
# ----------------------------------------------------------------------
def ring_parameters(curves):
    """The model's ring table entries for each band's (volts, hertz) curve."""
    values = {}
    for index in range(BANDS):
        volts, hertz = curves[index]
        values[f"ring_points_{index}"] = len(volts)
        for k, (v, f) in enumerate(zip(volts, hertz)):
            values[f"ring_v_{index}_{k}"] = float(v)
            values[f"ring_f_{index}_{k}"] = float(f)
    return values


def measure_blocks(corner):
    """Model parameters of this corner, and the lock band, vctrl and Kvco with the other findings."""
    values = {"vdd": corner.vdd}
    band, v800, kvco, at_middle, curves = ring_curves(corner)
    values |= ring_parameters(curves)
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
