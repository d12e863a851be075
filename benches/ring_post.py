#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ring_post.py    Band cover, overlap and gain from the ring table
# ----------------------------------------------------------------------
"""Reads ring_table.txt, written by the ring bench, and prints its figures.

The table is looked for in $SIGNOFF_DIR, else in the current folder, or
at the path given as the only argument.
"""

import math
import os
import sys

TABLE = "ring_table.txt"
BANDS = range(8)
CONTROLS = [round(0.1 * k, 1) for k in range(19)]
LOCK_LOW, LOCK_HIGH = 760.0, 840.0
WINDOW_LOW, WINDOW_HIGH = 0.5, 1.3


class TableError(Exception):
    pass


def table_path(argv):
    if len(argv) > 1:
        return argv[1]
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), TABLE)


def read_table(path):
    """Frequencies in MHz, keyed by (band, control voltage)."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise TableError("cannot read %s: %s" % (path, error.strerror))

    table = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise TableError("line %d: expected band, vctrl and frequency, got %r" % (number, text))
        try:
            band = int(fields[0])
            control = float(fields[1])
            freq = float(fields[2])
        except ValueError:
            raise TableError("line %d: not a number in %r" % (number, text))
        key = (band, round(control, 1))
        if band not in BANDS or abs(control - key[1]) > 1e-6 or key[1] not in CONTROLS:
            raise TableError("line %d: no such point (band %s, vctrl %s V)" % (number, fields[0], fields[1]))
        if not math.isfinite(freq) or freq <= 0:
            raise TableError("line %d: no frequency measured at band %d, vctrl %.1f V (%s)"
                             % (number, band, control, fields[2]))
        if key in table:
            raise TableError("line %d: band %d, vctrl %.1f V given twice" % (number, band, control))
        table[key] = freq / 1e6

    missing = [(b, v) for b in BANDS for v in CONTROLS if (b, v) not in table]
    if missing:
        shown = ", ".join("band %d at %.1f V" % point for point in missing[:4])
        raise TableError("%d of %d points missing (%s%s)" % (len(missing), 8 * len(CONTROLS), shown,
                                                             ", ..." if len(missing) > 4 else ""))
    return table


def figures(table):
    def f(band, control):
        return table[(band, control)]

    margins = {b: min(LOCK_LOW - f(b, WINDOW_LOW), f(b, WINDOW_HIGH) - LOCK_HIGH) for b in BANDS}
    best = max(BANDS, key=lambda b: margins[b])

    overlaps = []
    for b in BANDS[:-1]:
        span = min(f(b, WINDOW_HIGH) - f(b, WINDOW_LOW), f(b + 1, WINDOW_HIGH) - f(b + 1, WINDOW_LOW))
        if span <= 0:
            raise TableError("band %d or %d does not rise from %.1f to %.1f V" % (b, b + 1, WINDOW_LOW, WINDOW_HIGH))
        overlaps.append(100 * (f(b + 1, WINDOW_HIGH) - f(b, WINDOW_LOW)) / span)

    out = [("cover_margin_mhz", margins[best]), ("overlap_pct", min(overlaps))]
    for b in BANDS:
        out.append(("kvco_b%d_mhz_per_v" % b, (f(b, 1.0) - f(b, 0.8)) / 0.2))
    out.append(("fmax_mhz", f(0, 1.8)))
    out.append(("fmin_mhz", f(7, 0.0)))
    out.append(("best_band", best if margins[best] >= 0 else -1))
    return out


def main(argv):
    path = table_path(argv)
    try:
        results = figures(read_table(path))
    except TableError as error:
        print("ring_post: %s: %s" % (path, error), file=sys.stderr)
        return 1
    for name, value in results:
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.2f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
