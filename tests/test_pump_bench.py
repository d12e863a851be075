# ----------------------------------------------------------------------
# test_pump_bench.py    Figures of the pump bench
# ----------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from bundl.blocks import pump_deck
from bundl.pump_bench import figures, mismatch_pct

ROOT = Path(__file__).resolve().parent.parent


def currents(pd_pairs, fd_pairs):
    values = {}
    for index, ((pd_up, pd_dn), (fd_up, fd_dn)) in enumerate(zip(pd_pairs, fd_pairs)):
        values.update({f"pd_up_{index}": pd_up, f"pd_dn_{index}": pd_dn,
                       f"fd_up_{index}": fd_up, f"fd_dn_{index}": fd_dn})
    return values


def test_mismatch_is_over_the_mean_in_either_order():
    assert mismatch_pct(25e-6, 24e-6) == pytest.approx(100 / 24.5)
    assert mismatch_pct(24e-6, 25e-6) == pytest.approx(100 / 24.5)
    assert mismatch_pct(25e-6, 25e-6) == 0


def test_worst_voltage_sets_the_figure():
    values = currents([(25e-6, 25e-6), (25e-6, 24.5e-6), (25e-6, 25.1e-6)],
                      [(100e-6, 100e-6), (100e-6, 100e-6), (100e-6, 103e-6)])
    found = dict(figures(values))
    assert found["pump_mismatch_pct"] == pytest.approx(0.5 / 24.75 * 100)
    assert found["fd_mismatch_pct"] == pytest.approx(3 / 101.5 * 100)
    assert found["pd_dn_0p9_ua"] == pytest.approx(24.5)


def test_seven_units_of_eight_fail_the_budget():
    values = currents([(25e-6, 25e-6 * 7 / 8)] * 3, [(100e-6, 100e-6)] * 3)
    assert dict(figures(values))["pump_mismatch_pct"] > 1.2


def test_a_missing_voltage_fails():
    with pytest.raises(KeyError):
        figures(currents([(25e-6, 25e-6)] * 2, [(100e-6, 100e-6)] * 2))


def test_ring_stand_in_is_the_rings_reference_diode():
    corner = SimpleNamespace(vdd=1.8, header=Path("header.spice"), netlist=Path("cells.spice"))
    stand_in = re.search(r"(?m)^xring\s+ib_ring ib_ring 0 0\s+sky130_fd_pr__(\S+) L=(\S+) W=(\S+) ",
                         pump_deck(corner))
    diode = re.search(r"\{name=MNREF W=(\S+) L=(\S+) .*model=(\S+) ",
                      (ROOT / "xschem" / "vco.sch").read_text())
    assert stand_in and diode
    assert (stand_in.group(1), float(stand_in.group(2)), float(stand_in.group(3))) == \
        (diode.group(3), float(diode.group(2)), float(diode.group(1)))
