# ----------------------------------------------------------------------
# test_model_params.py    Loop model parameter files and ring curve
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from bundl.loop_model import (ParamsError, interpolate_pump, pchip, read_params, ring_curve, voltage_for,
                              write_params)

CASES = Path(__file__).parent / "cases"

CASE = CASES / "model_tt.txt"


def edited(tmp_path, change):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_case_file_reads():
    values = read_params(CASE)
    assert values["r1"] > 0 and values["c1"] > values["c2"]
    volts, hertz = ring_curve(values, 0)
    assert len(volts) == values["ring_points_0"]


def test_round_trip(tmp_path):
    values = read_params(CASE)
    write_params(tmp_path / "copy.txt", values, ["copy"])
    assert read_params(tmp_path / "copy.txt") == pytest.approx(values, rel=1e-8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="no such"):
        read_params(tmp_path / "absent.txt")


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line.replace("c3 ", "c3 1.0e-12x #") if line.startswith("c3 ") else line for line in lines],
     "not a number"),
    (lambda lines: [line for line in lines if not line.startswith("c3 ")], "missing c3"),
    (lambda lines: lines + ["c4  1e-12"], "unknown"),
    (lambda lines: lines + [next(line for line in lines if line.startswith("r1 "))], "twice"),
    (lambda lines: lines + ["r3 1 2"], "expected"),
    (lambda lines: [line.replace("ring_v_2_1 ", "ring_v_2_1 0.1 #") if line.startswith("ring_v_2_1 ")
                    else line for line in lines], "do not increase"),
    (lambda lines: [line for line in lines if not line.startswith("ring_f_5_")], "missing ring_f_5"),
    (lambda lines: [line.replace("r2 ", "r2 -1 #") if line.startswith("r2 ") else line for line in lines],
     "positive"),
])
def test_garbled_file_fails(tmp_path, change, message):
    with pytest.raises(ParamsError, match=message):
        read_params(edited(tmp_path, change))


def test_cubic_passes_through_its_points_and_keeps_a_line_straight():
    x = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    y = 500e6 + 300e6 * x
    for volts in (0.3, 0.45, 0.9, 1.37, 1.5, 1.7, 0.1):
        value, slope = pchip(x, y, volts)
        assert value == pytest.approx(500e6 + 300e6 * volts)
        assert slope == pytest.approx(300e6)


def test_cubic_stays_monotone_and_inverts():
    x = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    y = np.array([600e6, 602e6, 700e6, 820e6, 900e6])
    grid = np.linspace(0.3, 1.5, 400)
    values = np.array([pchip(x, y, v)[0] for v in grid])
    assert np.all(np.diff(values) >= 0)
    assert values[0] == pytest.approx(600e6) and values[-1] == pytest.approx(900e6)
    volts = voltage_for(x, y, 800e6, 0.3, 1.5)
    assert pchip(x, y, volts)[0] == pytest.approx(800e6, rel=1e-9)
    assert voltage_for(x, y, 950e6, 0.3, 1.5) is None


def test_pump_current_is_linear_between_points():
    values = read_params(CASE)
    low, middle = values["pump_v_0"], values["pump_v_1"]
    halfway = interpolate_pump(values, "pd_up", (low + middle) / 2)
    assert halfway == pytest.approx((values["pd_up_0"] + values["pd_up_1"]) / 2)
