# ----------------------------------------------------------------------
# test_pump_bench.py    Figures of the pump bench
# ----------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from bundl.blocks import PUMP_SEQUENCE, PUMP_WINDOWS, pump_deck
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


def edge_states():
    """Q1, Q2, Q3 and the retimed fd_en after each rising reference edge of the pump sequence.

    Q3 takes the inverse of Q1 while Q2 is high, each flop from the levels
    before the edge; None is a flop's unknown power-up state.
    """
    states, q1, q2, q3, enabled, reference = [], None, None, None, None, 0
    for time, ref, div_i, div_q, fd_en in PUMP_SEQUENCE:
        if ref and not reference:
            q3 = (None if q1 is None else 1 - q1) if q2 else (q3 if q2 == 0 else None)
            q1, q2, enabled = div_i, div_q, fd_en
            states.append((time, q1, q2, q3, enabled))
        reference = ref
    return states


def state_at(states, at_ns):
    return [state for state in states if state[0] <= at_ns][-1]


def test_fd_windows_pump_with_the_sign_of_the_exit_and_the_pd_windows_do_not():
    states = edge_states()
    for name, (begin, end) in PUMP_WINDOWS.items():
        edge = state_at(states, begin * 1e9)
        assert edge == state_at(states, end * 1e9)
        _, _, q2, q3, enabled = edge
        if name.startswith("fd"):
            assert (q2, enabled, q3) == (0, 1, 1 if name == "fd_up" else 0)
        else:
            assert q2 == 1 or enabled == 0


def test_pump_sequence_changes_no_input_near_a_reference_edge():
    edges = [time for (time, ref, *_), (_, before, *_) in zip(PUMP_SEQUENCE[1:], PUMP_SEQUENCE) if ref > before]
    for (time, _, *levels), (_, _, *previous) in zip(PUMP_SEQUENCE[1:], PUMP_SEQUENCE):
        if levels != previous:
            assert min(abs(time - edge) for edge in edges) >= 5


def test_pump_deck_drives_fd_en_through_a_resistor():
    corner = SimpleNamespace(vdd=1.8, header=Path("header.spice"), netlist=Path("cells.spice"))
    deck = pump_deck(corner)
    assert re.search(r"(?m)^vfe\s+fe_src\s+0\s+PWL\(0 0 6\.0000e-08 0 6\.0100e-08 1\.8\)$", deck)
    assert re.search(r"(?m)^rfe\s+fe_src\s+fd_en\s+200$", deck)
    assert re.search(r"(?m)^xdet .* pump_en fd_en ib_pump .* q1 q2 q3  detector$", deck)
