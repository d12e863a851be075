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
import re
import sys

TABLE = "ring_table.txt"
BANDS = range(8)
WINDOW = [0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3]
FASTEST, SLOWEST = BANDS[0], BANDS[-1]
LOCK_LOW, LOCK_HIGH = 760.0, 840.0
WINDOW_LOW, WINDOW_HIGH = 0.5, 1.3
TARGET = 800.0
FLOOR = 100.0
BELOW = "below"
SUPPLY_LINE = re.compile(r"#\s*vdd\s+(\S+)\s*$")


class TableError(Exception):
    pass


class BelowRange(TableError):
    """A point ran below the bench's floor, so the sweep stopped there."""

    def __init__(self, band, control, mhz):
        self.band, self.control, self.mhz = band, control, mhz
        super().__init__("band %d at %g V ran at %.3g MHz at most, below the %g MHz floor, so the sweep stopped there"
                         % (band, control, mhz, FLOOR))


def table_path(argv):
    if len(argv) > 1:
        return argv[1]
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), TABLE)


def read_table(path):
    """Frequencies in MHz keyed by (band, control voltage), and the supply in volts."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise TableError("cannot read %s: %s" % (path, error.strerror))

    # Supply
    supplies = []
    for number, line in enumerate(lines, 1):
        match = SUPPLY_LINE.match(line.strip())
        if match:
            try:
                supplies.append(float(match.group(1)))
            except ValueError:
                raise TableError("line %d: the supply %r is not a number" % (number, match.group(1)))
    if len(supplies) != 1:
        raise TableError("expected one '# vdd' line, found %d" % len(supplies))
    vdd = supplies[0]
    if not math.isfinite(vdd) or vdd <= WINDOW_HIGH + 0.1:
        raise TableError("a supply of %s V leaves no room above the control window" % vdd)
    points = [(b, v) for b in BANDS for v in WINDOW] + [(FASTEST, vdd), (SLOWEST, 0.0)]

    # Points
    table = {}
    below = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        marked = len(fields) == 4 and fields[3] == BELOW
        if marked:
            fields = fields[:3]
        if len(fields) != 3:
            raise TableError("line %d: expected band, vctrl and frequency, got %r" % (number, text))
        try:
            band = int(fields[0])
            control = float(fields[1])
            freq = float(fields[2])
        except ValueError:
            raise TableError("line %d: not a number in %r" % (number, text))
        key = min(points, key=lambda point: (point[0] != band, abs(point[1] - control)))
        if key[0] != band or abs(control - key[1]) > 1e-6:
            raise TableError("line %d: no such point (band %s, vctrl %s V)" % (number, fields[0], fields[1]))
        if not math.isfinite(freq) or freq <= 0:
            raise TableError("line %d: no frequency measured at band %d, vctrl %s V (%s)"
                             % (number, band, fields[1], fields[2]))
        if key in table:
            raise TableError("line %d: band %d, vctrl %s V given twice" % (number, band, fields[1]))
        table[key] = freq / 1e6
        if marked and table[key] >= FLOOR:
            raise TableError("line %d: band %d at %s V is marked below the floor at %s Hz"
                             % (number, band, fields[1], fields[2]))
        if table[key] < FLOOR:
            below.append(key)

    # Slowest point below the floor
    if below:
        band, control = min(below, key=lambda point: table[point])
        raise BelowRange(band, control, table[(band, control)])

    missing = [point for point in points if point not in table]
    if missing:
        shown = ", ".join("band %d at %g V" % point for point in missing[:4])
        raise TableError("%d of %d points missing (%s%s)" % (len(missing), len(points), shown,
                                                             ", ..." if len(missing) > 4 else ""))
    return table, vdd


def curve(table, band):
    """The band's points in rising control voltage."""
    return sorted((v, f) for (b, v), f in table.items() if b == band)


def frequency_at(points, volts):
    """Linear interpolation along a curve."""
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= volts <= v1:
            return f0 + (f1 - f0) * (volts - v0) / (v1 - v0)
    raise TableError("%.3f V is outside the sweep" % volts)


def crossing(points, target):
    """Control voltage and slope where a curve first crosses the target, or None."""
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (v1 - v0) * (target - f0) / (f1 - f0), (f1 - f0) / (v1 - v0)
    return None


def figures(table, vdd):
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

    # Gain at vmid
    middle = vdd / 2
    curves = {b: curve(table, b) for b in BANDS}
    out = [("cover_margin_mhz", margins[best]), ("overlap_pct", min(overlaps))]
    for b in BANDS:
        rise = frequency_at(curves[b], middle + 0.1) - frequency_at(curves[b], middle - 0.1)
        out.append(("kvco_b%d_mhz_per_v" % b, rise / 0.2))

    # Lock point
    # The band search keeps the band nearest 800 MHz at vmid, and the loop
    # then settles where that band's curve crosses 800 MHz.
    lock = min(BANDS, key=lambda b: (abs(frequency_at(curves[b], middle) - TARGET), b))
    point = crossing(curves[lock], TARGET)
    if point is None:
        print("ring_post: band %d, nearest %.0f MHz at vmid, never reaches it" % (lock, TARGET), file=sys.stderr)
        out.append(("lock_band", -1))
    else:
        out += [("lock_band", lock), ("lock_vctrl_v", point[0]), ("kvco_lock_mhz_per_v", point[1])]

    out.append(("fmax_mhz", f(FASTEST, vdd)))
    out.append(("fmin_mhz", f(SLOWEST, 0.0)))
    out.append(("best_band", best if margins[best] >= 0 else -1))
    return out


def main(argv):
    path = table_path(argv)
    try:
        results = figures(*read_table(path))
    except BelowRange as error:
        print("below_range_mhz = %.2f" % error.mhz)
        print("ring_post: %s: %s" % (path, error), file=sys.stderr)
        return 1
    except TableError as error:
        print("ring_post: %s: %s" % (path, error), file=sys.stderr)
        return 1
    for name, value in results:
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        elif name == "lock_vctrl_v":
            print("%s = %.3f" % (name, value))
        else:
            print("%s = %.2f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
