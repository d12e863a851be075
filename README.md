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

All figures below come from the schematics of the six leaf cells simulated
in ngspice with junction areas and the estimated wire loads of
`spice/bundl_core.spice`, in the run of `make test` (`signoff run
signoff/bundl.toml`) on 2026-12-20 whose folders are `build/signoff/bundl/spec/ring/CORNER`
and `build/signoff/bundl/spec/loop/CORNER`. No block is drawn yet, so no
figure is from an extracted layout. The following table gives each row of
the specification that this release measures, with its worst corner.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| band_cover | ≥ 0 MHz | 31.7 MHz | tt (worst) | schematic, ring bench |
| band_overlap | ≥ 20% | 36.7% | slow (worst) | schematic, ring bench |
| lock_typical | ≤ 50 ps | 41.2 ps | tt | schematic, loop bench |
| lock_corners | ≤ 50 ps | 41.2 ps (10.3 slow, 19.3 fast) | tt (worst) | schematic, loop bench |
| fd_silent | 0 | 0 pulses | every corner | schematic, loop bench |
| power | ≤ 20 mW | 4.96 mW | tt | schematic, loop bench |
| ref_spur | ≤ −35 dBc | −56.0 dBc (−60.2 tt, −57.8 slow) | fast (worst) | schematic, loop bench (the detector is not extracted yet) |
| det_jitter | ≤ 15 ps | 128 ps, not met (89 tt, 115 fast) | slow | schematic, loop bench (see below) |

The loop figures were computed by the committed bench code
(`bundl.loop_bench.figures`) from the waveforms of that run, because the run
itself stopped in its figure step on an edge-pairing fault that is now fixed.
A second run of `make test` on the fixed code printed the same loop figures
at every corner.
At the typical corner the phase-step response peaks at 1.43 times the step
and settles within 5% in 1.37 µs, and `clk_out` has a 50.1% duty cycle
(49.7% at the slow corner).

The deterministic jitter is not met as measured. The lock window restarts
from the node voltages at the end of the settling run, and at the slow corner
its phase ramps by about 190 ps over 15 reference cycles after the restart,
which the time interval error takes in. The spur and jitter predicted from the
measured `vctrl` ripple by the ripple-to-jitter relations are far smaller
(0.07 mV of ripple at 50 MHz at the typical corner predicts −72 dBc and 0.2 ps peak-to-peak, where the edges give −60 dBc and 89 ps), so the open row is a fault of the restart, listed in
`signoff/pending`, not yet a figure of the loop.

The rows that are not built yet (static phase error, random jitter, the
loop model's rows, the post-divider and the logic) are listed with their
reasons in `signoff/pending`, which `make test` prints.

The following table gives the ring bench's tuning figures at each corner.

| Corner | Band for 800 MHz | Kvco of that band at 0.9 V (MHz/V) | Lowest, highest ring frequency (MHz) | Cover margin (MHz) | Overlap (%) |
|---|---|---|---|---|---|
| tt | 3 | 380 | 516, 1445 | 31.7 | 54.5 |
| slow | 2 | 276 | 444, 1233 | 46.4 | 36.7 |
| fast | 6 | 437 | 643, 1717 | 71.3 | 65.7 |

The divider was run alone to 5.2, 3.8 and 6.6 GHz at the typical, slow and
fast corners, which is more than 1.5 times the ring's highest frequency at
each. That block run is not part of CI.

The loop bench took about 45 to 50 minutes of CPU a corner on one thread in that run
(about 20 for the settling run, 21 to 23 for the lock window and 5 for the ring
measurement and preset),
more than the 20 minutes that the architecture budgets. Most of it is the lock
window of 30 reference cycles at 200 steps a ring cycle, over about 650
devices of which 160 are the four `clkbuf_16` cells of the stated load.

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient](doc/plots/lock_transient.png)

Both plots were made by `bundl/plots.py` from the folders of the run named
above, at the typical corner.

## 2 Commands

Two commands do all the set-up and work on a fresh machine. The first
writes its plots into `doc/plots/`, and the second is the test command that
`.ci/run` calls after installing the Python packages.

| Command | What it does |
|---|---|
| `make lock` | Netlists the schematics, runs the ring and loop benches at the typical corner, and writes `doc/plots/tuning_curves.png` and `doc/plots/lock_transient.png` |
| `make test` | What CI runs: the pytest suite of the measurement code, then `signoff run signoff/bundl.toml` whole, then the list of open items |

`make behav` runs the behavioural loop of `benches/loop_behav.spice`, which
needs only ngspice. All Python packages named here were served by the
registry, so none was replaced.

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
