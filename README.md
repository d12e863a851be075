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

The figures below come from the clean-clone run of `.ci/run` on commit
27f9525 (a fresh clone of main with the shared documents beside it, an
empty `HOME`, and no other work on the machine). That run did not pass. It
was stopped after 48.5 minutes of wall time, in its fault runs, because
two of its bench runs had already run out of their time-outs: the pump
bench at `slow` (10 minutes) and the model bench at `slow` and 125 °C (15
minutes). Both spent most of their time in the pump deck's transient at
1.3 V, which took over 11 CPU minutes at `slow` with every core busy
(design notes, section 7.16). Their time-outs are now 30 minutes, and the
two benches were run again at `slow` while designing, side by side on an
otherwise idle machine (`signoff sim` of both at `slow`, 13 minutes of wall
time): the pump bench took 8.4 CPU minutes and gave 0.35% for `pump_match`,
and the model bench gave 64.1 ps for `relock` at 125 °C, with 11.2 and 12.1
CPU minutes of block measurements. Every other row that the run judged was met at every corner.
The `bundl` configuration's spec checks took 46.0 minutes of that run, and
no figure is given here for the faults or the `detector` configuration.
The later commits raise those two time-outs and change only comments and
documents, and no clean-clone run of them was made, so the time of a whole
run is not known. CI's own run of commit a7f4d33, which failed, took 63
minutes, against the 120 at
which CI stops a run and the 60 the project aims at.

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
| ref_spur | ≤ −35 dBc | −66.5 dBc | slow_cold | schematic, transistor run |
| det_jitter | ≤ 15 ps | 9.5 ps | slow_cold | schematic, transistor run |
| static_phase | ≤ 300 ps | 98.6 ps | tt, sample 13 of 20 | schematic, detector-pump bench |
| phase_margin | ≥ 50° | 57.6° | slow_cold | model |
| loop_bw | 1.2 to 3 MHz | 1.54 MHz | fast_hot | model |
| relock | ≤ 200 ps | 64.1 ps | `slow`, 125 °C, run again while designing (the CI run timed out there) | model |
| cold_lock (stretch) | ≤ 20 µs | 9.52 µs | slow_cold | model with `bundl_ctrl` |
| power | ≤ 20 mW | 5.27 mW | tt | schematic, transistor run |
| agree_peak | ≤ 20% | 0.66% | fast_hot | model against settling run |
| agree_settle | ≤ 20% | 6.39% | fast_hot | model against settling run |
| lock_typical | ≤ 50 ps | 4.27 ps | tt | schematic, settling run |
| lock_corners | ≤ 50 ps | 5.22 ps | fast_hot | schematic, settling run |
| fd_silent | 0 | 0 | all five | schematic, transistor run |
| logic_bench | 0 | 0 failures in 168 cases | RTL | logic bench |
| logic_reset | 0 | 0 unknown bits | RTL | reset test |
| replica_margin (own row) | ≥ 60° | 70.5° | fast | schematic, detector-pump bench |
| hold_bandwidth (own row) | ≥ 15 MHz | 28.3 MHz | slow | schematic, detector-pump bench |
| hold_peaking (own row) | ≤ 3 dB | 0.67 dB | fast_hot | schematic, detector-pump bench |
| pump_match (own row) | ≤ 1.2% | 0.46% (0.35% at `slow`, run again while designing) | fast_hot | schematic, pump bench |
| ring_start (own row) | ≥ 100 MHz | 360.7 MHz | slow_cold, 1.71 V | schematic, start-up bench |
| pullin_worst (own row) | ≤ 128 cycles | 100 cycles | each corner's parameters | model with `bundl_ctrl` |

The rows of the noise budget, the post-divider and the logic's flow are not
built yet and are listed in `signoff/pending`, with the project's own open
items.

The loop bench took 27.7 to 37.5 CPU minutes a corner in that run, against
the 25 that the plan asks (tt 28.5, `slow` 37.5, `fast` 31.3, `slow_cold`
29.4, `fast_hot` 27.7). At `slow` 14.6 of them went to the block
measurements, most of it the pump deck at 1.3 V. Both the run's time and
the bench's are open in `signoff/pending`.

The frequency detector of the loop model, the logic bench and the
behavioural loop pumps for the first four cycles of a slip with the sign
of the side by which the phase left the window. The transistor detector
still has the old FD, which pumps in every cycle of a slip. Two drawn
circuits of the new FD were taken back out, one of twelve kit flip-flops
for its simulation time and one of clocked-CMOS flip-flops for a voided
detector-pump run at `slow_cold` (design notes 5.15 and 5.18). `make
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
fresh clone of commit 4169656 at the typical corner, whose ring, detector
and filter are those of 27f9525. That run took 34.3 minutes of wall time
with other simulations on five to seven of the eight cores, and met every
loop row at tt (for example `lock_wander_ps = 4.2672`). The lock transient
shows the loop model's response to the same step beside the settling run.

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
`make pullin` compares the model's pull-in through the frequency detector
with the transistor detector and filter from 1.5% off at tt (about 30
minutes on two cores), and `make behav` runs the behavioural loop of
`benches/loop_behav.spice`, which needs only ngspice. All Python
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
| `benches/` | The ring, start-up, detector-pump and behavioural-loop decks, the start-up sweep, and the crossings and pull-in configurations |
| `bundl/` | Measurement code, the core's deck text and block measurements shared by the loop, model, pump and pull-in benches, the loop equations and the logic bench's runner |
| `tests/` | pytest tests, their own cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `doc/` | Design review, design notes, the crossings and plots |
