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
directly. In the loop model and the behavioural loop the frequency
detector pumps for the first four reference cycles of each cycle slip, with
the sign of the side by which the phase left the detector's window, and for
one cycle in eight while the phase dwells next to that side. The transistor
detector still pumps in every cycle of a slip: two drawn circuits of the
new detector were taken back out, the first for its simulation time and the
second for a failed operating point at `slow_cold` (design notes, sections
5.15 and 5.18). The filter's output tunes a three-stage current-starved
ring with a 3-bit band bank, and a divide-by-16 of TSPC stages and a latch stage returns
quadrature clocks to the detectors. The control logic on the reference clock
starts the core, searches the band, detects lock and runs standby. The
post-divider that selects 800, 400 or 200 MHz, the noise budget, the logic's
place and route and the detector's layout are not built yet, and
`signoff/pending` lists them with every other open item.

```
ref_in ──┬──> PD + V/I (20 uA) ──> cp ──hold──> R1 ─┬─ C1 ──┬── C2, R2 C3 ──> vctrl ──> ring ──┬──> outbuf ──> clk_out
         └──> FD + pump (80 uA) ──> fd ──hold───────┘ (top plate)           band[2:0]     │
                  ^   q2 q3 to logic                                                        │
                  └──── div_i, div_q <──── divide by 16 (TSPC x3, latch) <──────────────────┘──> Gray counter (logic)
```

## 1 Results

The parts changed in this revision are the loop model's frequency
detector (design notes, section 5.15), a clamp diode in the ring's control
path against a false operating point of the kit's resistor model (section
4.8), and the control logic's retries, reset hold and lock qualification
(sections 8.4 to 8.8). The typical-corner figures below come from `signoff sim` runs of
one bench at one corner on these circuits, made on 2026-12-21 while
designing, each named in its line. The clean-clone run of `.ci/run` on
commit 37f1dd6 was stopped after 46 minutes, with its loop benches still in
their settling runs and its detector-pump mismatch samples passing their
time-out, so no clean-clone figures of this revision are given here. Its
ring benches met both ring rows at all five corners (38.7 to 64.2 MHz of
cover, 49.1 to 63.0% of overlap). Every
analog figure is from the schematics with junction areas and the estimated
wire loads of `spice/bundl_core.spice`, or from the loop model fed by block
benches on those schematics. No block is drawn yet, so no figure is from an
extracted layout, and `ref_spur`, whose row names the extracted detector,
is met on the schematic only. The following table gives each row at the
typical corner.

| Row | Limit | Value at tt | Source | Run |
|---|---|---|---|---|
| band_cover | ≥ 0 MHz | 38.7 MHz | schematic | ring bench, tt, with the clamp (design notes 4.8) |
| band_overlap | ≥ 20% | 56.3% | schematic | same run |
| lock_typical | ≤ 50 ps | 3.9 ps | schematic, settling run | loop bench, tt, landed detector, this revision's bench with an 8-cycle lead-in and KLU in every deck (run ab_after while designing, design notes 7.10) |
| fd_silent | 0 | 0 pulses in 10 cycles | schematic, transistor run | same run |
| power | ≤ 20 mW | 5.27 mW | schematic, transistor run | same run |
| ref_spur | ≤ −35 dBc | −67.1 dBc | schematic, transistor run | same run |
| det_jitter | ≤ 15 ps | 2.5 ps | schematic, transistor run | same run |
| agree_peak | ≤ 20% | 0.4% | model against settling run | same run |
| agree_settle | ≤ 20% | 2.9% | model against settling run | same run |
| static_phase | ≤ 300 ps | 27.3 ps (no mismatch) | schematic | detector-pump deck of this revision, tt, landed detector (design notes 5.15) |
| replica_margin (own row) | ≥ 60° | 73.1° | schematic | same run |
| hold_bandwidth (own row) | ≥ 15 MHz | 39.3 MHz | schematic | same run |
| hold_peaking (own row) | ≤ 3 dB | 0.08 dB | schematic | same run |
| phase_margin | ≥ 50° | 60.5° | model | model bench, tt, on bd2e7ac's circuits with 5c06d06's bench |
| loop_bw | 1.2 to 3 MHz | 1.95 MHz | model | same run |
| relock | ≤ 200 ps | 36.4 ps at 125 °C | model | same run |
| cold_lock (stretch) | ≤ 20 µs | 7.4 µs | model with `bundl_ctrl` | same run |
| logic_bench | 0 | 0 failures in 167 cases | RTL | rtl bench on bd2e7ac |
| logic_reset | 0 | 0 unknown bits | RTL | same run |
| pullin_worst (own row) | ≤ 128 cycles | 100 cycles | model with `bundl_ctrl`, each corner's parameters | same run |
| ring_start (own row) | ≥ 100 MHz | 360.7 MHz worst, slow_cold at 1.71 V | schematic | start-up bench at every corner at 1.71 and 1.89 V (design notes 7.8) |

The rows of the noise budget, the post-divider and the logic's flow are not
built yet and are listed in `signoff/pending`, with the project's own open
items.

The logic bench closes the logic around the model with each corner's
parameters. It now sweeps the reference over ±0.1% of 50 MHz in 17 steps
and resets at 10 points of a band search for every corner, and its worst
pull-in from pump enable to lock was 100 reference cycles against the 256
of the acquisition timer (design notes 8.9). The ring's start from the
stopped state was swept outside CI over process, supply, temperature,
band and control voltage, 672 starts in all, and every start ran in its
proper mode (design notes 7.9).

The loop bench keeps the specification's two-run form. Its settling run
starts from a preset within 0.01% of 800 MHz with a 1 ns phase step and
runs 2 µs with the ring and divider as one behavioural phase fitted to the
ring's measurement at the corner, around the transistor bias, detector and
filter. The transistor run is the whole core with the stated load, started
from the settling run's end with the hold switch closed. It runs a lead-in
of five reference cycles at 50 steps a ring cycle and then the window of
ten at 200. Its stage times fell from 41.1 to 27.5 CPU minutes at tt in two
runs side by side while designing (design notes 7.10). The drawn new
frequency detector took most of that gain back: its twelve kit flip-flops
switch at every reference edge, and a loop run on it at tt (run tt1) took
44.9 CPU minutes with every core busy, the settling run 11.9 of them and
the window 17.5. That is why the detector's schematic keeps the old
frequency detector for now. KLU, which gave part of the gain, stalled on
the pump deck at `slow` in the first clean-clone run of this revision, so
every deck that holds the detector is back on SPARSE. The architecture's 25
CPU minutes a corner and the 45 minutes asked of `.ci/run` were not shown
in a clean-clone run of this revision, and both are listed in
`signoff/pending`. The loop bench's time-out is 90 minutes of wall time a
corner. The same clean-clone run
showed the bench at 6.2 to 9.4 CPU minutes for its block measurements
alone with every core busy. The window's phase slope over its first three
cycles was +2.08 ps a cycle at tt in the loop run above and +1.44 with the
bench's final 5-cycle lead-in (run k2), against 1, and stays open in
`signoff/pending`.

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient](doc/plots/lock_transient.png)

Both plots were made by `bundl/plots.py` from the run of `make lock` on a
fresh clone of commit 4960f12 at the typical corner, before the changes of
this revision, and were not made again since. That run took 50 minutes
of wall time beside the clean-clone CI run and printed the same typical-
corner figures as that run (for example `lock_wander_ps = 4.65014`). The
lock transient shows the loop model's response to the same step beside the
settling run.

## 2 Commands

Two commands do all the set-up and work on a fresh machine. The first is
the main job and writes its plots into `doc/plots/`. The second is the test
command that `.ci/run` calls after installing the Python packages, Icarus
and Verilator where the machine lacks them.

| Command | What it does |
|---|---|
| `make lock` | Netlists the schematics, runs the ring and loop benches at the typical corner side by side, writes `doc/plots/tuning_curves.png` and `doc/plots/lock_transient.png`, and prints the table of what is met and open at that corner, whatever the verdict |
| `make test` | What CI runs: the pytest suite of the measurement and model code, then `signoff run` whole on each configuration in `signoff/`, then the list of open items |

`make crossings` runs the ring and detector-pump benches at the crossings
of the ranges (`doc/crossings.rst`), `make startup-sweep` starts the ring
from its stopped state over the ranges (about 45 minutes with four jobs),
and `make behav` runs the behavioural
loop of `benches/loop_behav.spice`, which needs only ngspice. All Python
packages named here were served by the registry, so none was replaced.

## 3 Tools

The project needs ngspice, xschem with the SKY130 PDK under `$PDK_ROOT`,
Icarus Verilog, Verilator, Python 3 with numpy, scipy, pytest and
matplotlib, and `signoff`, the sign-off command installed on the machine.
`signoff` judges every row of the specification. Only a run whose last line
is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`.

## 4 Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bias, vco, divider, detector, filter, outbuf |
| `spice/` | `bundl_core.spice`, the hand-written core with estimated wire loads, the settling run's core with the fitted ring and divider, and the behavioural blocks |
| `rtl/` | `bundl_ctrl`, with its Gray counter and reference-loss watch in the `div_i` domain |
| `model/` | The real-number model of the analog core and its two model benches |
| `tb/` | The logic bench around the model (Verilator) and the reset test (Icarus) |
| `benches/` | The ring, start-up, detector-pump and behavioural-loop decks, the start-up sweep, and the crossings configuration |
| `bundl/` | Measurement code, the core's deck text and block measurements shared by the loop and model benches, the loop equations and the logic bench's runner |
| `tests/` | pytest tests, their own cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `doc/` | Design review, design notes, the crossings and plots |
