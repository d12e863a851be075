# ----------------------------------------------------------------------
# test_raw.py    Tests of the ngspice raw and wrdata readers
# ----------------------------------------------------------------------


import numpy as np
import pytest

from bundl.edges import crossings
from bundl.raw import read_raw, read_table



# ----------------------------------------------------------------------
# Raw writer
# ----------------------------------------------------------------------

def raw_plot(names, values, binary=True, title="Transient Analysis", flags="real"):
    values = np.asarray(values, dtype=float)
    lines = ["Title: writer", "Date: none", f"Plotname: {title}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        lines.append("Binary:")
        return ("\n".join(lines) + "\n").encode() + values.astype("<f8").tobytes()
    lines.append("Values:")
    for point, row in enumerate(values):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines.extend(f"\t{value:.15e}" for value in row[1:])
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


NAMES = ["time", "V(XCORE.DIV_I)", "v(vctrl)", "i(vdd)"]
VALUES = np.column_stack([np.linspace(0, 1e-9, 7),
                          np.linspace(0, 1.8, 7),
                          0.9 + 1e-3 * np.arange(7),
                          -1e-3 * np.ones(7)])


@pytest.fixture(params=[True, False], ids=["binary", "ascii"])
def binary(request):
    return request.param


# ----------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------

def test_names_and_values(tmp_path, binary):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_plot(NAMES, VALUES, binary))
    vectors = read_raw(path)
    assert set(vectors) == {"time", "v(xcore.div_i)", "xcore.div_i", "v(vctrl)", "vctrl", "i(vdd)"}

    # ascii keeps 16 digits
    for name, column in (("time", 0), ("xcore.div_i", 1), ("v(vctrl)", 2), ("i(vdd)", 3)):
        assert np.allclose(vectors[name], VALUES[:, column], rtol=1e-15, atol=0), name


def test_last_transient_plot_is_taken(tmp_path, binary):
    op = raw_plot(["v(vctrl)", "i(vdd)"], [[0.5, -2e-3]], binary, title="Operating Point")
    first = raw_plot(NAMES, VALUES, binary)
    second = raw_plot(NAMES, VALUES[:4] * 2, binary)
    path = tmp_path / "run.raw"
    path.write_bytes(op + first + second)
    vectors = read_raw(path)
    assert len(vectors["time"]) == 4
    assert np.array_equal(vectors["vctrl"], VALUES[:4, 2] * 2)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"")
    with pytest.raises(ValueError, match="empty file"):
        read_raw(path)


@pytest.mark.parametrize("cut", [2, 8, 100])
def test_truncated_data(tmp_path, binary, cut):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_plot(NAMES, VALUES, binary)[:-cut])
    with pytest.raises(ValueError, match="truncated|not a number"):
        read_raw(path)


def test_truncated_header(tmp_path, binary):
    whole = raw_plot(NAMES, VALUES, binary)
    path = tmp_path / "run.raw"
    path.write_bytes(whole[:whole.index(b"Variables:") + 20])
    with pytest.raises(ValueError, match="truncated|garbled"):
        read_raw(path)


def test_no_time_vector(tmp_path, binary):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_plot(["v(vctrl)", "i(vdd)"], [[0.5, -2e-3]], binary, title="Operating Point"))
    with pytest.raises(ValueError, match="no 'time' vector"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 4", b"No. Variables: four", "not a whole number"),
    (b"No. Variables: 4", b"No. Variables: 5", "garbled header"),
    (b"No. Points: 7", b"Points 7", "garbled header"),
    (b"\t2\tv(vctrl)", b"\t3\tv(vctrl)", "variable 2"),
    (b"Flags: real", b"Flags: complex", "complex"),
])
def test_garbled_header(tmp_path, binary, old, new, message):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_plot(NAMES, VALUES, binary).replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        read_raw(path)


def test_more_points_than_declared(tmp_path, binary):
    whole = raw_plot(NAMES, VALUES, binary)
    path = tmp_path / "run.raw"
    path.write_bytes(whole.replace(b"No. Points: 7", b"No. Points: 6", 1))
    with pytest.raises(ValueError, match="garbled|cut short"):
        read_raw(path)


def test_text_in_ascii_values(tmp_path):
    whole = raw_plot(NAMES, VALUES, binary=False)
    path = tmp_path / "run.raw"
    path.write_bytes(whole.replace(b"9.010000000000000e-01", b"9.01oooooooooooe-01", 1))
    with pytest.raises(ValueError, match="not a number"):
        read_raw(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"0.0 1.0\n1.0 2.0\n")
    with pytest.raises(ValueError, match="garbled header"):
        read_raw(path)


# ----------------------------------------------------------------------
# Files written by ngspice
# ----------------------------------------------------------------------

def test_ngspice_ascii_and_binary_agree(probe):
    ascii_vectors = read_raw(probe / "rc_probe.raw")
    binary_vectors = read_raw(probe / "rc_probe_binary.raw")
    assert set(ascii_vectors) == set(binary_vectors)
    for name, values in binary_vectors.items():
        assert np.allclose(ascii_vectors[name], values, rtol=1e-14, atol=1e-30), name


def test_ngspice_edges_and_supply(probe):
    vectors = read_raw(probe / "rc_probe.raw")
    assert "v(xcore.div_i)" in vectors and "xcore.div_i" in vectors
    t = vectors["time"]

    # Source edges at 1.0 + 0.1 ns and 6.0 + 0.1 ns, linear between breakpoints
    assert crossings(t, vectors["clk"], 0.9, "rise") == pytest.approx([1.1e-9, 11.1e-9], abs=1e-15)
    assert crossings(t, vectors["clk"], 0.9, "fall") == pytest.approx([6.1e-9], abs=1e-15)
    assert np.allclose(vectors["i(vdd)"], -1.8 / 1.8e3, rtol=1e-9)

    # RC delays the internal node behind its input
    rise = crossings(t, vectors["xcore.div_i"], 0.9, "rise")
    assert len(rise) == 2 and 1.1e-9 < rise[0] < 3e-9 and 11.1e-9 < rise[1] < 13e-9


def test_ngspice_table_against_raw(probe):
    binary_vectors = read_raw(probe / "rc_probe_binary.raw")
    table = read_table(probe / "rc_probe_pairs.txt", ["v(xcore.div_i)", "i(vdd)"])
    assert np.allclose(table["xcore.div_i"], binary_vectors["xcore.div_i"], rtol=1e-7, atol=1e-12)


# ----------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rc_probe_pairs.txt", "rc_probe_single.txt"])
def test_table_layouts(name, probe):
    table = read_table(probe / name, ["v(xcore.div_i)", "i(vdd)"])
    vectors = read_raw(probe / "rc_probe_binary.raw")
    assert set(table) == {"time", "v(xcore.div_i)", "xcore.div_i", "i(vdd)"}
    assert np.allclose(table["time"], vectors["time"], rtol=1e-7, atol=0)
    assert np.allclose(table["xcore.div_i"], vectors["xcore.div_i"], rtol=1e-7, atol=1e-12)
    assert np.allclose(table["i(vdd)"], vectors["i(vdd)"], rtol=1e-7)


def test_table_columns_in_order(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0 1.0 0 -2.0\n 1 1.5 1 -2.5\n")
    table = read_table(path, ["v(a)", "v(b)"])
    assert np.array_equal(table["a"], [1.0, 1.5])
    assert np.array_equal(table["b"], [-2.0, -2.5])


def test_table_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_table(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty table"),
    (" 0 1.0 0 2.0\n 1 1.5 1 abc\n", r"line 2, field 4 \('abc'\) is not a number"),
    (" 0 1.0 0 2.0\n 1 1.5 1\n", "line 2 has 3 fields, expected 4"),
    (" 0 1.0 0 2.0 7\n", "line 1 has 5 fields"),
    (" 0 1.0 0 2.0\n 1 1.5 2 2.5\n", "time column 3 differs"),
    (" time v(a) time v(c)\n 0 1.0 0 2.0\n", "does not match the columns"),
    (" time v(a) v(b)\n", "header but no data"),
    (" time v(a) v(b)\n 0 1.0 0 2.0\n", "line 2 has 4 fields, expected 3"),
])
def test_table_garbled(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_table(path, ["v(a)", "v(b)"])
