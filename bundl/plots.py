# ----------------------------------------------------------------------
# plots.py    Datasheet plots from bench run folders
# ----------------------------------------------------------------------
"""Usage: python3 -m bundl.plots lock RUN_FOLDER OUT.png
          python3 -m bundl.plots ring RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import numpy as np

from bundl.edges import crossings
from bundl.phase import phase_errors
from bundl.raw import read_raw

T_REF = 20e-9


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _vector(data, name):
    for key in (f"v({name})", name):
        if key in data:
            return data[key]
    raise ValueError(f"{name} is not in the raw file")


def lock(folder, out):
    data = read_raw(Path(folder) / "settle.raw")
    t = data["time"]
    vdd = float(np.max(_vector(data, "ref_in")))
    references = crossings(t, _vector(data, "ref_in"), vdd / 2, "rise")
    divided = crossings(t, _vector(data, "div_i"), vdd / 2, "rise")
    references = references[(references > divided[0] - T_REF / 2) & (references < t[-1] - T_REF / 2)]
    errors = phase_errors(references, divided, T_REF)
    pyplot = _pyplot()
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(t * 1e6, _vector(data, "vctrl"), linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(references * 1e6, errors * 1e12, ".", markersize=2, label="settling run")
    model = Path(folder) / "model_step.txt"
    if model.is_file():
        step = np.loadtxt(model, comments="#", ndmin=2)
        bottom.plot(step[:, 0] * 1e6, step[:, 1] * 1e12, linewidth=0.8, label="loop model")
        bottom.legend(fontsize=7)
    bottom.set_ylabel("div_i - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    top.set_title("Settling from a 1 ns phase step, typical corner\n"
                  "(transistor bias, detector and filter, fitted ring and divider)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def ring(folder, out):
    path = Path(folder) / "ring_table.txt"
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != 3:
        raise ValueError(f"{path}: expected band, vctrl and frequency columns")
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.8), dpi=100)
    for band in sorted(set(table[:, 0].astype(int))):
        rows = table[table[:, 0] == band]
        order = np.argsort(rows[:, 1])
        axes.plot(rows[order, 1], rows[order, 2] / 1e6, label=f"band {band}", linewidth=1)
    axes.axhspan(760, 840, color="grey", alpha=0.15)
    axes.axvspan(0.5, 1.3, color="grey", alpha=0.08)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning curves, typical corner (transistors)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in ("lock", "ring"):
        raise SystemExit(__doc__)
    Path(arguments[2]).parent.mkdir(parents=True, exist_ok=True)
    {"lock": lock, "ring": ring}[arguments[0]](arguments[1], arguments[2])


if __name__ == "__main__":
    main(sys.argv[1:])
