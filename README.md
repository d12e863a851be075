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
detector still pumps in every cycle of a slip: three drawn circuits of the
new detector followed it on transistors, but each made the sign-off run too
long and was taken back out (design notes, sections 5.15, 5.18 and 5.19). The filter's output tunes a three-stage current-starved
ring with a 3-bit band bank, and a divide-by-16 of TSPC stages and a latch stage returns
quadrature clocks to the detectors. The control logic on the reference clock
starts the core, searches the band, detects lock and runs standby. The
detector with its pumps is drawn in Magic, and every bench that holds it
simulates its extracted netlist. The post-divider that selects 800, 400 or
200 MHz, the noise budget and the logic's place and route are not built
yet, and `signoff/pending` lists them with every other open item.

```
ref_in ──┬──> PD + V/I (20 uA) ──> cp ──hold──> R1 ─┬─ C1 ──┬── C2, R2 C3 ──> vctrl ──> ring ──┬──> outbuf ──> clk_out
         └──> FD + pump (80 uA) ──> fd ──hold───────┘ (top plate)           band[2:0]     │
                  ^   q2 q3 to logic                                                        │
                  └──── div_i, div_q <──── divide by 16 (TSPC x3, latch) <──────────────────┘──> Gray counter (logic)
```

## 1 Results

The figures below come from the clean-clone run of `.ci/run` on commit
76ee2c1 (a fresh clone of main with the shared documents beside it, an
empty `HOME`, and no other work on the machine). It passed, with SIGNOFF
OPEN for both configurations, in 38.7 minutes of wall time. The `bundl`
configuration's spec checks took 1594 s with the pytest suite (63 s)
beside them, and its three faults 717 s. The `detector` configuration
started with those faults, which rerun the model bench at five corners two
at a time, and its spec checks took 403 s beside them. The run before it,
on c3e3689, gave the same figures and took 45.7 minutes, with the pytest
suite first and the `detector` configuration beside the whole `bundl` run
(design notes 7.17). The commits after 76ee2c1 change documents, add a
pytest test of the pump deck and name the faults folder in the Makefile
from its configuration. The clean-clone run of 5c657d8, the last of them
before this paragraph, passed in 40.0 minutes with the same figures (spec
checks 1674 s, faults 724 s, loop bench 19.4 to 21.9 CPU minutes a
corner).

Every analog figure is from the schematics with junction areas and the
estimated wire loads of `spice/bundl_core.spice`, or from the loop model
fed by block benches on those schematics. No block is drawn yet, so no
figure is from an extracted layout, and `ref_spur`, whose row names the
extracted detector, is met on the schematic only. The table gives each
row's worst value over the corners where it runs.

| Row | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| band_cover | ≥ 0 MHz | 38.7 MHz | tt | schematic, ring bench |
| band_overlap | ≥ 20% | 49.1% | slow_cold | schematic, ring bench |
| ref_spur | ≤ −35 dBc | −65.7 dBc | slow_cold | schematic, transistor run |
| det_jitter | ≤ 15 ps | 11.4 ps | slow_cold | schematic, transistor run |
| static_phase | ≤ 300 ps | 98.6 ps | tt, sample 13 of 20 | schematic, detector-pump bench |
| phase_margin | ≥ 50° | 57.6° | slow_cold | model |
| loop_bw | 1.2 to 3 MHz | 1.54 MHz | fast_hot | model |
| relock | ≤ 200 ps | 64.1 ps | `slow`, 125 °C | model |
| cold_lock (stretch) | ≤ 20 µs | 9.52 µs | slow_cold | model with `bundl_ctrl` |
| power | ≤ 20 mW | 5.27 mW | tt | schematic, transistor run |
| agree_peak | ≤ 20% | 0.64% | fast_hot | model against settling run |
| agree_settle | ≤ 20% | 6.62% | fast_hot | model against settling run |
| lock_typical | ≤ 50 ps | 4.40 ps | tt | schematic, settling run |
| lock_corners | ≤ 50 ps | 5.27 ps | `slow` | schematic, settling run |
| fd_silent | 0 | 0 | all five | schematic, transistor run |
| logic_bench | 0 | 0 failures in 168 cases | RTL | logic bench |
| logic_reset | 0 | 0 unknown bits | RTL | reset test |
| replica_margin (own row) | ≥ 60° | 70.5° | fast | schematic, detector-pump bench |
| hold_bandwidth (own row) | ≥ 15 MHz | 28.3 MHz | slow | schematic, detector-pump bench |
| hold_peaking (own row) | ≤ 3 dB | 0.67 dB | fast_hot | schematic, detector-pump bench |
| pump_match (own row) | ≤ 1.2% | 0.46% | fast_hot | schematic, pump bench |
| ring_start (own row) | ≥ 100 MHz | 360.7 MHz | slow_cold, 1.71 V | schematic, start-up bench |
| pullin_worst (own row) | ≤ 128 cycles | 100 cycles | every corner's parameters, one run at tt | model with `bundl_ctrl` |

The rows of the noise budget, the post-divider and the logic's flow are not
built yet and are listed in `signoff/pending`, with the project's own open
items.

The loop bench took 18.9 to 20.9 CPU minutes a corner in that run, within
the 25 that the plan asks (tt 20.5, `slow` 18.9, `fast` 20.9, `slow_cold`
19.4, `fast_hot` 18.9). Every transient deck of the loop and model benches
now runs on KLU, and the pump deck, whose stopped ring made the time step
collapse at `slow`, holds the ring's reference diode in its place (design
notes 7.16 and 9.2).

The frequency detector of the loop model, the logic bench and the
behavioural loop pumps for the first four cycles of a slip with the sign
of the side by which the phase left the window. The transistor detector
still has the old FD, which pumps in every cycle of a slip. Three drawn
circuits of the new FD followed the model's rule on transistors and were
taken back out for their simulation time: twelve kit flip-flops, thirteen
clocked-CMOS flip-flops, and eight clocked-CMOS flip-flops with the slip
and dwell state in four, which still made the detector-pump bench about
twice and the loop bench 1.34 times as long (design notes 5.15, 5.18 and
5.19). `make
pullin` compares the model with the transistor detector and filter from
1.5% off at tt: the old FD took 56 and 39 FD cycles where the model took 9
and 4, and the clocked-CMOS FD 10 and 4 (design notes 5.17). The logic
bench sweeps the reference over ±0.1% of 50 MHz and resets at 10 points of
a band search for every corner's parameters, and its worst pull-in was 100
reference cycles against the 256 of the acquisition timer (design notes
8.9). The ring's start from the stopped state was swept outside CI over
process, supply, temperature, band and control voltage, 672 starts in all,
and every start ran in its proper mode (design notes 7.9).

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient](doc/plots/lock_transient.png)

Both plots were made by `bundl/plots.py` from the run of `make lock` on a
fresh clone of commit 2f0f767 at the typical corner, whose ring, detector
and filter are those of the run above. That run took 22.1 minutes of wall
time with three other simulations on the machine, its loop bench 22.2 CPU
minutes, and met every loop row at tt (for example `lock_wander_ps =
4.4045`). The tuning curves did not change. The lock transient shows the
loop model's response to the same step beside the settling run.

## 2 Commands

Two commands do all the set-up and work on a fresh machine. The first is
the main job and writes its plots into `doc/plots/`. The second is the test
command that `.ci/run` calls after installing the Python packages, Icarus
and Verilator where the machine lacks them.

| Command | What it does |
|---|---|
| `make lock` | Netlists the schematics, runs the ring and loop benches at the typical corner side by side, writes `doc/plots/tuning_curves.png` and `doc/plots/lock_transient.png`, and prints the table of what is met and open at that corner, whatever the verdict |
| `make test` | What CI runs: the detector's layout from its script, the pytest suite of the measurement and model code beside `signoff run` of `signoff/bundl.toml`, `signoff run` of every other configuration in `signoff/` once that run reaches its faults or ends, each whole, then their logs and the list of open items |

`make layout` writes `build/layout/detector.gds` from `layout/detector.tcl`
with Magic, and `make layout-plot` renders it to
`doc/plots/detector_layout.png` with KLayout's Python module
(`$PYTHON_EXE`). `make crossings` runs the ring and detector-pump benches at the crossings
of the ranges (`doc/crossings.rst`), `make startup-sweep` starts the ring
from its stopped state over the ranges (about 45 minutes with four jobs),
`make pullin` compares the model's pull-in through the frequency detector
with the transistor detector and filter from 1.5% off at tt (about 30
minutes on two cores), and `make behav` runs the behavioural loop of
`benches/loop_behav.spice`, which needs only ngspice. All Python
packages named here were served by the registry, so none was replaced.

## 3 Tools

The project needs ngspice, xschem and Magic with the SKY130 PDK under
`$PDK_ROOT`, Icarus Verilog, Verilator, Python 3 with numpy, scipy, pytest
and matplotlib, KLayout's Python module for the layout plot, and `signoff`,
the sign-off command installed on the machine, which runs Magic, Netgen and
KLayout for the layout checks.
`signoff` judges every row of the specification. Only a run whose last line
is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`.

## 4 Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bias, vco, divider, detector, filter, outbuf |
| `layout/` | `detector.tcl`, the Magic script that draws the detector, and `render.py`, which plots its GDS |
| `spice/` | `bundl_core.spice`, the hand-written core with estimated wire loads, the settling run's core with the fitted ring and divider, and the behavioural blocks |
| `rtl/` | `bundl_ctrl`, with its Gray counter and reference-loss watch in the `div_i` domain |
| `model/` | The real-number model of the analog core and its two model benches |
| `tb/` | The logic bench around the model (Verilator) and the reset test (Icarus) |
| `benches/` | The ring, start-up, detector-pump and behavioural-loop decks, the start-up sweep, and the crossings and pull-in configurations |
| `bundl/` | Measurement code, the core's deck text and block measurements shared by the loop, model, pump and pull-in benches, the loop equations and the logic bench's runner |
| `tests/` | pytest tests, their own cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `doc/` | Design review, design notes, the crossings and plots |
