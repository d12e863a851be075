# ----------------------------------------------------------------------
# model_bench.py    Block measurements and loop model at one corner
# ----------------------------------------------------------------------

import os
import re
import sys

import numpy as np

from bundl.blocks import PUMP_VOLTS, measure_blocks
from bundl.core_deck import DIVIDE, T_REF, BenchError, Corner, cpu_minutes
from bundl.loop_equations import NOMINAL_GAIN, gain_product
from bundl.loop_equations import figures as loop_figures
from bundl.loop_model import ModelError, build, edges, interpolate_pump, paired_errors, run, write_params

# ----------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------
RELOCK_AT = 3e-6
RELOCK_SPAN = 5
STANDBY = 1e-3
COLD_LIMIT = 100e-6
COLD_AFTER = 2e-6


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


def main():
    corner = Corner()
    values, found = measure_blocks(corner)
    show("cpu_blocks_minutes", cpu_minutes(), 3)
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

    show("cpu_minutes", cpu_minutes(), 3)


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

