# ----------------------------------------------------------------------
# test_loop_bench.py    Tests of the loop bench's own measurements
# ----------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bundl.core_deck import T_REF, BenchError, band_levels, core_deck
from bundl.loop_bench import RELEASE, Timing, edge_frequency, loop_controls, reference_edges, span_frequency


# ----------------------------------------------------------------------
# Frequency from edge times
# ----------------------------------------------------------------------

def test_frequency_of_a_clean_clock():
    edges = 20e-9 + np.arange(33) / 800e6
    assert edge_frequency(edges) == pytest.approx(800e6, rel=1e-12)


def test_frequency_is_not_moved_by_alternating_edge_errors():
    edges = 20e-9 + np.arange(33) / 800e6 + 1e-12 * (-1) ** np.arange(33)
    assert edge_frequency(edges) == pytest.approx(800e6, rel=2e-6)
    assert edge_frequency(edges * 2) == pytest.approx(400e6, rel=2e-6)


def test_too_few_edges_fail():
    with pytest.raises(BenchError):
        edge_frequency([1e-9, 2e-9])


def test_an_even_span_cancels_alternating_periods_in_either_phase():
    for sign in (1, -1):
        periods = 1250e-12 + sign * 3e-12 * (-1) ** np.arange(19)
        edges = 1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
        assert span_frequency(edges, 16) == pytest.approx(800e6, rel=1e-12)
        assert span_frequency(edges[1:], 16) == pytest.approx(800e6, rel=1e-12)
        assert abs(span_frequency(edges[1:], 18) / 800e6 - 1) < 1e-12
        assert abs(edge_frequency(edges) / 800e6 - 1) > 1e-5


def test_span_frequency_of_a_slower_clock_in_either_phase():
    for start in (0.3e-9, 0.9e-9):
        edges = start + np.arange(20) / 790e6
        assert span_frequency(edges, 16) == pytest.approx(790e6, rel=1e-12)


def test_an_odd_or_short_span_fails():
    edges = np.arange(17) / 800e6
    with pytest.raises(BenchError):
        span_frequency(edges, 15)
    with pytest.raises(BenchError):
        span_frequency(edges[:16], 16)


# ----------------------------------------------------------------------
# Reference of a closed-loop run
# ----------------------------------------------------------------------

def _rises(text, vdd):
    words = text[text.index("(") + 1:text.index(")")].split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    rising = (points[1:, 1] == vdd) & (points[:-1, 1] == 0)
    return points[:-1][rising, 0]


def test_reference_carries_the_step_after_the_release():
    timing = Timing(32.76e-9, 1e-9, 5)
    rises = _rises(timing.reference(1.8), 1.8)
    assert rises[1] == pytest.approx(RELEASE - 100e-12)
    assert rises[2] == pytest.approx(32.76e-9 + 1e-9 - 100e-12)
    assert np.diff(rises[2:]) == pytest.approx(np.full(len(rises) - 3, T_REF))


def test_a_div_edge_too_soon_after_the_release_fails():
    with pytest.raises(BenchError):
        Timing(RELEASE + 5e-9, 1e-9, 5)


def test_reference_edges_do_not_overlap():
    text = reference_edges([1e-9, 11.9e-9, 33.66e-9], 1.8)
    words = text[text.index("(") + 1:text.index(")")].split()
    times = np.array(words, dtype=float)[0::2]
    assert np.all(np.diff(times) > 0)


# ----------------------------------------------------------------------
# Ring cycles in each reference cycle
# ----------------------------------------------------------------------

def test_edges_beside_the_reference_edges_count_once():
    from bundl.loop_bench import ring_cycles
    references = 3e-9 + T_REF * np.arange(4)
    rises = references[0] - 2e-12 + np.arange(49) / 800e6
    assert list(ring_cycles(rises, references)) == [16, 16, 16]
    assert list(ring_cycles(rises + 4e-12, references)) == [16, 16, 16]


def test_a_missing_ring_edge_is_counted():
    from bundl.loop_bench import ring_cycles
    references = 3e-9 + T_REF * np.arange(3)
    rises = np.delete(references[0] + 0.1e-9 + np.arange(33) / 800e6, 20)
    assert list(ring_cycles(rises, references)) == [16, 15]


# ----------------------------------------------------------------------
# Settled state read from the settling run's log
# ----------------------------------------------------------------------

class _Folder:
    def __init__(self, path):
        self.folder = path


def test_the_settled_state_is_read_from_the_log(tmp_path):
    from bundl.loop_bench import SETTLED_NODES, settled_state
    lines = ["Note: no compatibility mode selected"]
    lines += [f"settled {node} {0.9 + index * 1e-3:.6e}" for index, node in enumerate(SETTLED_NODES)]
    (tmp_path / "settle.log").write_text("\n".join(lines) + "\n")
    state = settled_state(_Folder(tmp_path))
    assert state[SETTLED_NODES[0]] == pytest.approx(0.9)
    assert state[SETTLED_NODES[-1]] == pytest.approx(0.9 + (len(SETTLED_NODES) - 1) * 1e-3)


def test_a_settled_node_missing_from_the_log_fails(tmp_path):
    from bundl.loop_bench import SETTLED_NODES, settled_state
    lines = [f"settled {node} 0.9" for node in SETTLED_NODES[:-1]]
    (tmp_path / "settle.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        settled_state(_Folder(tmp_path))


def test_the_release_steps_are_read_apart_from_the_settled_state(tmp_path):
    from bundl.loop_bench import SETTLED_NODES, lead_start, settled_state
    lines = [f"settled {node} 0.9" for node in SETTLED_NODES]
    lines += [f"released {node} {-0.4e-3 if index < 6 else 0.1e-3:.6e}" for index, node in enumerate(SETTLED_NODES)]
    (tmp_path / "settle.log").write_text("\n".join(lines) + "\n")
    settled = settled_state(_Folder(tmp_path))
    steps = settled_state(_Folder(tmp_path), "released")
    assert settled[SETTLED_NODES[0]] == pytest.approx(0.9)
    assert steps[SETTLED_NODES[0]] == pytest.approx(-0.4e-3)
    start = lead_start(settled, steps)
    assert start[SETTLED_NODES[0]] == pytest.approx(0.9004)
    assert start[SETTLED_NODES[-1]] == pytest.approx(0.8999)


def test_a_log_without_release_steps_fails(tmp_path):
    from bundl.loop_bench import SETTLED_NODES, settled_state
    (tmp_path / "settle.log").write_text("\n".join(f"settled {node} 0.9" for node in SETTLED_NODES) + "\n")
    with pytest.raises(BenchError):
        settled_state(_Folder(tmp_path), "released")



# ----------------------------------------------------------------------
# Core deck inputs
# ----------------------------------------------------------------------

CORNER = SimpleNamespace(vdd=1.8, header=Path("header.spice"), netlist=Path("cells.spice"), root=Path("."))


def test_loop_runs_hold_the_fd_gate_low_through_a_resistor():
    deck = core_deck(CORNER, "lock", band_levels(3, 1.8), loop_controls(1.8, RELEASE, True), 5e-9, [])
    assert re.search(r"(?m)^vfd_en\s+fd_en_drv\s+0\s+DC 0$", deck)
    assert re.search(r"(?m)^rfd_en\s+fd_en_drv\s+fd_en\s+200$", deck)
    assert re.search(r"(?m)^xcore .* pump_en fd_en hold pre$", deck)
    assert re.search(r"(?m)^\+ .* div_i q1 q2 q3 vctrl  bundl_core$", deck)


def test_core_deck_without_the_fd_gate_fails():
    controls = loop_controls(1.8, RELEASE, True)
    del controls["fd_en"]
    with pytest.raises(BenchError, match="fd_en"):
        core_deck(CORNER, "lock", band_levels(3, 1.8), controls, 5e-9, [])
