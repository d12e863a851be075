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

Every figure below comes from one run: the clean-clone run of `.ci/run`
(`make test`) on 2026-12-20 at commit 9b3d6bd, whose folders are
`build/signoff/bundl/spec/BENCH/CORNER`. Every analog figure is from the
schematics of the six leaf cells with junction areas and the estimated wire
loads of `spice/bundl_core.spice`, or from the loop model fed by block
benches on those schematics. No block is drawn yet, so no figure is from an
extracted layout, and `ref_spur`, whose row names the extracted detector,
is met on the schematic only. The following table gives each row with its
worst corner.

| Row | Limit | Worst value | Corner | Source | Bench |
|---|---|---|---|---|---|
| band_cover | ≥ 0 MHz | 37.1 MHz | tt | schematic | ring |
| band_overlap | ≥ 20% | 46.7% | slow_cold | schematic | ring |
| lock_typical | ≤ 50 ps | 3.8 ps | tt | schematic, settling run | loop |
| lock_corners | ≤ 50 ps | 19.0 ps | fast | schematic, settling run | loop |
| fd_silent | 0 | 0 pulses in 10 cycles | every corner | schematic, transistor run | loop |
| power | ≤ 20 mW | 4.96 mW | tt | schematic, transistor run | loop |
| ref_spur | ≤ −35 dBc | −66.8 dBc | fast_hot | schematic, transistor run | loop |
| det_jitter | ≤ 15 ps | 9.8 ps | slow | schematic, transistor run | loop |
| static_phase | ≤ 300 ps | 267 ps | tt, sample 19 of 20 | schematic | pdcp |
| phase_margin | ≥ 50° | 57.5° | slow_cold | model | model |
| loop_bw | 1.2 to 3 MHz | 1.53 to 2.17 MHz | fast_hot, fast | model | model |
| relock | ≤ 200 ps | 65.1 ps | slow and slow_cold at 125 °C | model | model |
| agree_peak | ≤ 20% | 13.1% | fast | model against settling run | loop |
| agree_settle | ≤ 20% | 41.7%, not met | slow_cold | model against settling run | loop |
| cold_lock (stretch) | ≤ 20 µs | 10.4 µs | fast_hot | model with `bundl_ctrl` | model |
| logic_bench | 0 | 0 failures in 25 cases | tt | RTL | rtl |
| logic_reset | 0 | 0 unknown bits | tt | RTL | rtl |
| replica_margin (own row) | ≥ 60° | 70.5° | fast | schematic | pdcp |

The rows of the noise budget, the post-divider and the logic's flow are not
built yet and read "not measured". They are listed in `signoff/pending`
with `agree_settle`, which is measured and not met: the model settles in
0.74 to 0.93 µs where the settling run takes 1.25 to 1.49 µs at the slow,
fast and slow-cold corners, because the transistor loop rings where the
model's does not (design notes, section 5.9). In that run the
specification check failed on that row alone. A second clean-clone run, at
commit d3334ac with a pending row for it, printed every row's figures
exactly as the first did, caught the three planted faults, and ended
SIGNOFF OPEN for both configurations and with `.ci/run` passing, in 69
minutes of wall time of which the first 35 shared the cores with the first
run.

The loop bench takes the specification's two-run form. The settling run
starts from a preset within 0.01% of 800 MHz with a 1 ns phase step and
runs 2 µs with the ring and divider as one behavioural phase fitted to the
ring's measurement at the corner, around the transistor bias, detector and
filter. It gives `lock_wander` and the step response compared with the
model. The transistor run is the whole core with the stated load, started
in lock from the same preset. It runs five reference cycles at 50 steps a
ring cycle and then ten at 200, restarted with the filter's nodes moved by
the measured difference between the two steps, and gives the spur,
deterministic jitter, FD pulses, power and duty cycle. In every reference
cycle of its window the ring ran 16 cycles, and the filter moved the way
that corrects the phase error. That run printed one count of 17 at
fast_hot, where the clk_out edges fell within 0.2 to 26 ps of the reference
edges that bounded the count. Counted from half a ring period after each
reference edge, as the bench now does, the same waveforms give 16 in every
cycle. The window's phase slope over its first three cycles, which
would show a restart free of a frequency step when under 1 ps a cycle, was
−2.1 to −12.7 ps a cycle, because the five-cycle lead-in leaves the loop
still recovering from the charge that the release puts on the filter. That
item is open in `signoff/pending`. The following table gives the loop and ring
figures at each corner.

| Corner | Band for 800 MHz | Kvco there (MHz/V) | lock_wander (ps) | dj_pp (ps) | Spur (dBc) | Step peak, run and model | Settling (µs), run and model | Power (mW) | Loop bench CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 370 | 3.8 | 3.8 | −71.4 | 1.24, 1.09 | 0.98, 0.89 | 4.96 | 25.3 |
| slow | 1 | 342 | 3.7 | 9.8 | −71.1 | 1.21, 1.08 | 1.25, 0.82 | 4.15 | 24.7 |
| fast | 7 | 414 | 19.0 | 9.3 | −67.8 | 1.28, 1.11 | 1.49, 0.93 | 6.27 | 27.6 |
| slow_cold | 1 | 436 | 10.0 | 5.2 | −78.3 | 1.19, 1.10 | 1.27, 0.74 | 3.83 | 25.5 |
| fast_hot | 5 | 300 | 18.3 | 7.0 | −66.8 | 1.26, 1.12 | 1.34, 1.16 | 5.03 | 24.5 |

The loop model's figures at each corner are given in the following table.
The relock row runs at 125 °C at every corner.

| Corner | Phase margin (°) | Bandwidth (MHz) | Relock error at 125 °C (ps) | Cold lock (µs) |
|---|---|---|---|---|
| tt | 60.6 | 1.94 | 39.6 | 7.4 |
| slow | 59.9 | 1.66 | 65.1 | 9.2 |
| fast | 61.1 | 2.17 | 22.7 | 8.7 |
| slow_cold | 57.5 | 2.11 | 65.1 | 10.0 |
| fast_hot | 62.7 | 1.53 | 27.6 | 10.4 |

The loop bench is deterministic: the run of `make lock` on a fresh clone
printed the same typical-corner figures to every digit (for example
`lock_wander_ps = 3.75842`, `dj_pp_ps = 3.82113`). The loop bench took 24.5
to 27.6 CPU minutes a corner in that run, with
all eight cores busy, which is within the specification's 30 minutes and
over the architecture's aim of 25. signoff's specification check, which
runs every bench at every corner, took 33 minutes of wall time in that run,
the three planted faults 25 minutes and the detector's own configuration
12 minutes, and the whole `.ci/run` 71 minutes, the last 35 of them beside
a second clean-clone run on the same cores. The ring and detector-pump benches were also run at
the crossings of the ranges, and every block met its rows there
(`doc/crossings.rst`).

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient](doc/plots/lock_transient.png)

Both plots were made by `bundl/plots.py` from the run of `make lock` on a
fresh clone of commit 9b3d6bd at the typical corner, and the lock
transient shows the loop model's response to the same step beside the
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
of the ranges (`doc/crossings.rst`), and `make behav` runs the behavioural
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
| `benches/` | The ring, detector-pump and behavioural-loop decks, and the crossings configuration |
| `bundl/` | Measurement code, the loop and model benches, the loop equations and the logic bench's runner |
| `tests/` | pytest tests, their own cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `doc/` | Design review, design notes, the crossings and plots |
