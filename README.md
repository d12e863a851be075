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

Every figure below comes from one run unless its line names another: the
clean-clone run of `.ci/run` (`make test`) on 2026-12-21 at commit
4960f12, whose folders are `build/signoff/bundl/spec/BENCH/CORNER`. Every
analog figure is from the schematics of the six leaf cells with junction
areas and the estimated wire loads of `spice/bundl_core.spice`, or from the
loop model fed by block benches on those schematics. No block is drawn
yet, so no figure is from an extracted layout, and `ref_spur`, whose row
names the extracted detector, is met on the schematic only. The following
table gives each row with its worst corner.

| Row | Limit | Worst value | Corner | Source | Bench |
|---|---|---|---|---|---|
| band_cover | ≥ 0 MHz | 38.7 MHz | tt | schematic | ring |
| band_overlap | ≥ 20% | 49.1% | slow_cold | schematic | ring |
| lock_typical | ≤ 50 ps | 4.7 ps | tt | schematic, settling run | loop |
| lock_corners | ≤ 50 ps | 5.3 ps | slow | schematic, settling run | loop |
| fd_silent | 0 | 0 pulses in 10 cycles | every corner | schematic, transistor run | loop |
| power | ≤ 20 mW | 5.27 mW | tt | schematic, transistor run | loop |
| ref_spur | ≤ −35 dBc | −66.3 dBc | slow_cold | schematic, transistor run | loop |
| det_jitter | ≤ 15 ps | 4.1 ps | tt | schematic, transistor run | loop |
| static_phase | ≤ 300 ps | 99.7 ps | tt, sample 13 of 20 | schematic | pdcp |
| phase_margin | ≥ 50° | 57.6° | slow_cold | model | model |
| loop_bw | 1.2 to 3 MHz | 1.54 to 2.17 MHz | fast_hot, fast | model | model |
| relock | ≤ 200 ps | 64.2 ps | slow and slow_cold at 125 °C | model | model |
| agree_peak | ≤ 20% | 0.6% | fast_hot | model against settling run | loop |
| agree_settle | ≤ 20% | 5.6% | fast_hot | model against settling run | loop |
| cold_lock (stretch) | ≤ 20 µs | 10.9 µs | fast_hot | model with `bundl_ctrl` | model |
| logic_bench | 0 | 0 failures in 25 cases | tt | RTL | rtl |
| logic_reset | 0 | 0 unknown bits | tt | RTL | rtl |
| replica_margin (own row) | ≥ 60° | 70.5° | fast | schematic, pumping and standby | pdcp |
| hold_bandwidth (own row) | ≥ 15 MHz | 28.3 MHz | slow | schematic, pumping and standby | pdcp |
| hold_peaking (own row) | ≤ 3 dB | 0.7 dB | fast_hot | schematic, pumping and standby | pdcp |

The rows of the noise budget, the post-divider and the logic's flow are not
built yet and read "not measured"; they are listed in `signoff/pending`.
The run ended SIGNOFF OPEN for both configurations and caught the three
planted faults, and `.ci/run` passed in 83 minutes of wall time, beside
the run of `make lock` named below.

Two circuits have changed since the previous results. The detector's
hold buffer, which holds the pumps' steering node at `vsense`, now has a
folded-cascode first stage, so its input pair keeps its headroom at the top
of the control window, and an output that can always pull `hold` above the
FD pump's idle sink (design notes, sections 5.12 and 5.14). The ring's band
bank nodes rest on resistors to ground when their switches are open: left
floating, they took microseconds to settle after the ring started and moved
its frequency by about 0.1% (design notes, section 4.7).

The loop bench takes the specification's two-run form. The settling run
starts from a preset within 0.01% of 800 MHz with a 1 ns phase step and
runs 2 µs with the ring and divider as one behavioural phase fitted to the
ring's measurement at the corner, around the transistor bias, detector and
filter, with the filter's hold switch closed from the start. It gives
`lock_wander` and the step response compared with the model. The transistor
run is the whole core with the stated load. It starts from the settling
run's end: the filter's nodes and the replica node at their final
voltages, and the reference as far from `div_i` as that run's last phase
error. It runs fifteen reference cycles at 50 steps a ring cycle and then
ten at 200, restarted with the filter's nodes moved by the measured
difference between the two steps, and gives the spur, deterministic
jitter, FD pulses, power and duty cycle. In every reference cycle of its
window the ring ran 16 cycles. The window's phase slope over its first
three cycles, which would show a restart free of a frequency step when
under 1 ps a cycle, was +0.72 ps a cycle at slow and +1.45 to +3.27 ps a
cycle at the other corners: at tt, fast and fast_hot the loop swings by a
further 33 to 43 ps in the first four cycles after the release, where the
filter's hold switch closes and the pumps start, and is still taking that
back when the window begins (design notes, section 5.7). That item is open in
`signoff/pending`. The following table gives the loop and ring figures at
each corner.

| Corner | Band for 800 MHz | Kvco there (MHz/V) | lock_wander (ps) | dj_pp (ps) | Spur (dBc) | Step peak, run and model | Settling (µs), run and model | Power (mW) | Window slope (ps a cycle) | Loop bench CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 368 | 4.7 | 4.1 | −70.0 | 1.102, 1.099 | 0.94, 0.91 | 5.27 | +3.27 | 44.3 |
| slow | 1 | 340 | 5.3 | 1.1 | −72.9 | 1.082, 1.082 | 0.85, 0.86 | 4.42 | +0.72 | 41.7 |
| fast | 7 | 414 | 3.9 | 2.3 | −69.1 | 1.115, 1.114 | 0.94, 0.93 | 6.63 | +2.50 | 47.2 |
| slow_cold | 1 | 434 | 3.9 | 2.0 | −66.3 | 1.094, 1.095 | 0.72, 0.71 | 4.10 | +1.45 | 44.1 |
| fast_hot | 5 | 300 | 5.2 | 2.6 | −69.3 | 1.120, 1.126 | 1.11, 1.17 | 5.36 | +2.91 | 42.1 |

The loop model's figures at each corner are given in the following table.
The relock row runs at 125 °C at every corner.

| Corner | Phase margin (°) | Bandwidth (MHz) | Relock error at 125 °C (ps) | Cold lock (µs) |
|---|---|---|---|---|
| tt | 60.5 | 1.96 | 37.1 | 7.4 |
| slow | 59.9 | 1.66 | 64.2 | 9.9 |
| fast | 61.1 | 2.17 | 17.9 | 7.4 |
| slow_cold | 57.6 | 2.11 | 64.2 | 10.0 |
| fast_hot | 62.7 | 1.54 | 21.7 | 10.9 |

The loop bench repeats exactly between runs of the same code: at the slow
corner a run while designing and the named run printed the same figures
(for example `settle_error_pct = 1.3201`), and so did the run of
`make lock` and the named run at tt (`lock_wander_ps = 4.65014`). Its CPU
minutes do not repeat: the same bench at slow took 27.2 CPU minutes while
designing and 41.7 in the named run. Every stage of the bench took more CPU
time in the named run than in the previous clean-clone run, of 13dce59,
whose ring had no bank resistors (block measurements 6.3 to 8.2 minutes
against 2.7 to 3.6, the whole bench 41.7 to 47.2 against 27.5 to 30.8),
while a preset deck with and without the resistors differed by 6% while
designing. In the named run the loop bench took 48 to 54 minutes of wall
time a corner against its limit of 60, over the architecture's aim of 25
CPU minutes and over the 30 above which the specification asks for the
two-run form, which it has. signoff's specification check took 56 minutes of wall time in that run.
The ring and detector-pump benches were also run at the crossings of the
ranges, and every block met its rows there (`doc/crossings.rst`); the
ring's figures there are from before the bank's resistors.

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient](doc/plots/lock_transient.png)

Both plots were made by `bundl/plots.py` from the run of `make lock` on a
fresh clone of commit 4960f12 at the typical corner, which took 50 minutes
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
