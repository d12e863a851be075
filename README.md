<!--
  ----------------------------------------------------------------------
  README.md    BUNDL dual-loop ring PLL clock generator
  ----------------------------------------------------------------------
-->

# BUNDL

BUNDL is an 800 MHz clock generator for a system-on-chip in SKY130 at 1.8 V.
It is a dual-loop ring PLL: a 50 MHz reference drives a linear phase detector
merged with its V/I converter and a sampling frequency detector side by side.
The phase detector's pump feeds a third-order passive filter through R1, and
the frequency detector's pump, four times stronger, feeds the top plate of C1
directly. The filter's output tunes a three-stage current-starved ring with a
3-bit band bank, and a divide-by-16 of TSPC stages and a latch stage returns
quadrature clocks to the detectors. A post-divider selecting 800, 400 or
200 MHz, the control logic and the layout are not built yet, and
`signoff/pending` lists them with every other open item.

```
ref_in ──┬──> PD + V/I (20 uA) ──> cp ──hold──> R1 ─┬─ C1 ──┬── C2, R2 C3 ──> vctrl ──> ring ──┬──> outbuf ──> clk_out
         └──> FD + pump (80 uA) ──> fd ──hold───────┘ (top plate)           band[2:0]     │
                  ^   q2 q3                                                                 │
                  └──── div_i, div_q <──── divide by 16 (TSPC x3, latch) <──────────────────┘
```

## 1 Results

RESULTS_TABLE

## 2 Commands

Two commands do all the set-up and work on a fresh machine.

| Command | What it does |
|---|---|
| `make lock` | Netlists the schematics, runs the ring and loop benches at the typical corner, and writes `doc/plots/tuning_curves.png` and `doc/plots/lock_transient.png` |
| `make test` | What CI runs: the pytest suite of the measurement code, then `signoff run signoff/bundl.toml` whole, then the list of open items |

`.ci/run` installs the Python packages (numpy, scipy, pytest, matplotlib)
and calls `make test`. `make behav` runs the behavioural loop of
`benches/loop_behav.spice`, which needs only ngspice.

## 3 Tools

The project needs ngspice, xschem with the SKY130 PDK under `$PDK_ROOT`,
Python 3 with numpy and scipy, and `signoff`, the sign-off command installed
on the machine. `signoff` judges every row of the specification. Only a run
whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN
means that every failing item is listed in `signoff/pending`.

## 4 Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bias, vco, divider, detector, filter, outbuf |
| `spice/` | `bundl_core.spice`, the hand-written core with estimated wire loads, and the behavioural blocks |
| `benches/` | The ring bench and the behavioural loop |
| `bundl/` | Measurement code (edges, phase error, jitter, spur, ripple-to-jitter relations, power) and the loop bench |
| `tests/` | pytest tests of the measurement code, with their own cases in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Design review table, design notes and plots |
