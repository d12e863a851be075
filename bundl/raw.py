# ----------------------------------------------------------------------
# raw.py    Readers for ngspice raw files and wrdata tables
# ----------------------------------------------------------------------

import re

import numpy as np

SCALE = "time"

_KEY = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")
_NEXT_PLOT = re.compile(rb"^[A-Za-z][A-Za-z. ]*:", re.MULTILINE)
_PLOT_START = re.compile(rb"[A-Za-z][A-Za-z. ]*:")
_VOLTAGE = re.compile(r"^v\((.+)\)$")


def _read_bytes(path):
    try:
        with open(path, "rb") as handle:
            return handle.read()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None


def _with_bare_names(vectors):
    # Bare node names are added beside v(...), never over a name ngspice wrote
    result = dict(vectors)
    for name, values in vectors.items():
        match = _VOLTAGE.match(name)
        if match and match.group(1) not in result:
            result[match.group(1)] = values
    return result


# ----------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------

class _Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.pos = 0

    def fail(self, message):
        raise ValueError(f"{self.path}: {message}")

    def line(self):
        end = self.data.find(b"\n", self.pos)
        if end < 0:
            self.fail(f"header ends without a newline at byte {self.pos}; the file is truncated")
        text = self.data[self.pos:end].decode("latin-1").rstrip("\r")
        self.pos = end + 1
        return text

    def at_end(self):
        return not self.data[self.pos:].strip()

    def header(self):
        fields = {}
        while True:
            start = self.pos
            text = self.line()
            match = _KEY.match(text)
            if not match:
                self.fail(f"garbled header at byte {start}: {text[:60]!r}")
            key, value = match.group(1).strip().lower(), match.group(2).strip()
            if key == "variables":
                fields["variables"] = self.variables(fields, value)
            elif key in ("binary", "values"):
                fields["format"] = key
                return fields
            else:
                fields[key] = value

    def count(self, fields, key):
        if key not in fields:
            self.fail(f"garbled header: no '{key}' line")
        try:
            number = int(fields[key])
        except ValueError:
            self.fail(f"garbled header: '{key}' is {fields[key]!r}, not a whole number")
        if number < 0:
            self.fail(f"garbled header: '{key}' is negative ({number})")
        return number

    def variables(self, fields, first):
        total = self.count(fields, "no. variables")
        if total == 0:
            self.fail("garbled header: the plot has no variables")
        names = []
        lines = [first] if first else []
        while len(lines) < total:
            lines.append(self.line())
        for index, text in enumerate(lines):
            parts = text.split()
            if len(parts) < 3 or parts[0] != str(index):
                self.fail(f"garbled header: variable {index} reads {text.strip()!r}")
            names.append(parts[1].lower())
        if len(set(names)) != len(names):
            self.fail(f"garbled header: repeated variable names in {names}")
        return names

    def plot(self):
        fields = self.header()
        if "variables" not in fields:
            self.fail("garbled header: no 'Variables:' list before the data")
        if "complex" in fields.get("flags", "").lower():
            self.fail("complex data is not supported; a real transient plot is expected")
        names = fields["variables"]
        points = self.count(fields, "no. points")
        title = fields.get("plotname", "unnamed plot")
        if fields["format"] == "binary":
            values = self.binary(len(names), points, title)
        else:
            values = self.ascii(len(names), points, title)
        return title, names, values

    def binary(self, width, points, title):
        size = 8 * width * points
        left = len(self.data) - self.pos
        if left < size:
            self.fail(f"truncated: plot '{title}' needs {size} bytes of data "
                      f"({points} points of {width} variables), found {left}")
        values = np.frombuffer(self.data, dtype="<f8", count=width * points, offset=self.pos)
        self.pos += size
        if not self.at_end() and not _PLOT_START.match(self.data, self.pos):
            self.fail(f"unexpected bytes after the {points} points of plot '{title}' at byte "
                      f"{self.pos}; the file is garbled or its run was cut short")
        return values.reshape(points, width).copy()

    def ascii(self, width, points, title):
        following = _NEXT_PLOT.search(self.data, self.pos)
        end = following.start() if following else len(self.data)
        chunk = self.data[self.pos:end]
        tokens = chunk.decode("latin-1").split()
        self.pos = end
        expected = points * (width + 1)
        if len(tokens) < expected or not chunk.endswith(b"\n"):
            self.fail(f"truncated: plot '{title}' needs {expected} fields "
                      f"({points} points of {width} variables and an index), found {len(tokens)}")
        if len(tokens) > expected:
            self.fail(f"garbled: plot '{title}' has {len(tokens)} fields, "
                      f"more than the {expected} its header declares")
        try:
            table = np.array(tokens, dtype=float).reshape(points, width + 1)
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            self.fail(f"garbled: value {bad!r} in plot '{title}' is not a number")
        if not np.array_equal(table[:, 0], np.arange(points)):
            row = int(np.flatnonzero(table[:, 0] != np.arange(points))[0])
            self.fail(f"garbled: point {row} of plot '{title}' is numbered {table[row, 0]:g}")
        return table[:, 1:].copy()


def read_raw(path):
    """Vectors of the last transient plot in an ngspice raw file, binary or ascii.

    Keys are lower case as ngspice names them (time, v(xcore.div_i), i(vdd)),
    and every v(node) is also kept under its bare node name.
    """
    reader = _Reader(path, _read_bytes(path))
    if reader.at_end():
        reader.fail("empty file")

    plots = []
    while not reader.at_end():
        plots.append(reader.plot())

    transient = [plot for plot in plots if SCALE in plot[1]]
    if not transient:
        titles = ", ".join(repr(plot[0]) for plot in plots)
        reader.fail(f"no '{SCALE}' vector in any plot ({titles}); a transient plot is expected")
    title, names, values = transient[-1]
    if len(values) == 0:
        reader.fail(f"plot '{title}' has no points; its run was cut short")

    return _with_bare_names({name: values[:, k] for k, name in enumerate(names)})


# ----------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns):
    """Vectors of a wrdata table, keyed time plus the given column names.

    columns names the vectors in the order given to wrdata. Both layouts are
    read: x y pairs (the default) and one time column (wr_singlescale), with
    or without the wr_vecnames header line.
    """
    if isinstance(columns, str):
        columns = columns.split()
    names = [str(name).lower() for name in columns]
    if not names:
        raise ValueError("read_table needs at least one column name")
    if len(set(names)) != len(names) or SCALE in names:
        raise ValueError(f"column names must be unique and exclude '{SCALE}', got {names}")

    try:
        text = _read_bytes(path).decode("utf-8")
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text table ({error.reason} at byte {error.start})") from None
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty table")

    # Layouts
    pairs = [item for name in names for item in (SCALE, name)]
    single = [SCALE] + names
    widths = {len(pairs), len(single)}

    # Optional header
    number, first = rows[0]
    if not _is_number(first[0]):
        header = [field.lower() for field in first]
        if header not in (pairs, single):
            raise ValueError(f"{path}: header on line {number} ({' '.join(first)}) "
                             f"does not match the columns {names}")
        widths = {len(header)}
        rows = rows[1:]
        if not rows:
            raise ValueError(f"{path}: header but no data")

    # Field counts
    number, first = rows[0]
    width = len(first)
    if width not in widths:
        expected = " or ".join(str(count) for count in sorted(widths))
        raise ValueError(f"{path}: line {number} has {width} fields, expected {expected} "
                         f"for the columns {names}")
    for number, fields in rows:
        if len(fields) != width:
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, expected {width}; "
                             f"the table is truncated or garbled")

    # Values
    for number, fields in rows:
        for index, field in enumerate(fields):
            if not _is_number(field):
                raise ValueError(f"{path}: line {number}, field {index + 1} ({field!r}) is not a number")
    table = np.array([fields for _, fields in rows], dtype=float)

    time = table[:, 0]
    if width == len(pairs) and len(names) > 1:
        for index in range(2, width, 2):
            differ = np.flatnonzero(table[:, index] != time)
            if differ.size:
                raise ValueError(f"{path}: time column {index + 1} differs from column 1 "
                                 f"on line {rows[differ[0]][0]}")
        vectors = table[:, 1::2]
    else:
        vectors = table[:, 1:]

    result = {SCALE: time.copy()}
    result.update({name: vectors[:, k].copy() for k, name in enumerate(names)})
    return _with_bare_names(result)
