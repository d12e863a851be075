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
directly. The frequency detector pumps for four reference cycles of each
cycle slip, with the sign of the side by which the phase left the
detector's window, and for one cycle in eight while the phase dwells next
to that side. That rule is written once, as `bundl_fd_gate` in the logic,
which drives the detector's `fd_en`, and the transistor detector, the
model, the logic bench and the behavioural loop all take it from there. The filter's output tunes a three-stage current-starved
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
                  ^   q1 q2 q3 to logic, fd_en from it                                      │
                  └──── div_i, div_q <──── divide by 16 (TSPC x3, latch) <──────────────────┘──> Gray counter (logic)
```

## 1 Results

The figures below come from the clean-clone run of `.ci/run` on commit
27579da (a fresh clone of main with a read-only copy of the shared documents
beside it and an empty `HOME`), which passed in 81.6 minutes of wall
time, over the project's aim of 60 minutes and under CI's limit of 120;
the run of 64ca3b0, on the same circuit, took 60.6 minutes, and why this
one took longer was not looked into. Both configurations ended SIGNOFF
OPEN, with only the items of `signoff/pending` open: the `bundl`
configuration's spec checks took 2508 s and the `detector`
configuration's 2373 s. In the `detector` configuration
DRC, LVS, extraction and the layout fault passed, and both static phase
rows are unmet.

The detector is drawn (section 1.1) and extracted with capacitance only,
and every bench that holds it simulates the extracted netlist: the loop,
model, pump, detector-pump and hold benches. The ring, divider, filter,
bias and output buffer are simulated from their schematics with junction
areas, and the estimated loads of `spice/bundl_core.spice` stand only for
the wiring between blocks. In every bench that holds `clk_out`, it drives
four `sky130_fd_sc_hd__clkbuf_16` inputs and 200 fF of wire, and this is
the stated load of the specification (the behavioural loop stands for it
with 230 fF). `loop_bw` is the closed-loop −3 dB bandwidth of output phase
over reference phase. The table gives each row's worst value over the
corners where it runs. The `static_phase` rows run 20 mismatch samples at
tt, and `static_phase_low_supply` 20 at `slow_cold` and at `fast_hot`,
each the worst over 0.5 to 1.3 V in steps of 0.1 V with div_q placed by
the divider's own quadrature (design notes 7.24).

| Row | Limit | Worst value | Where | Source | Run |
|---|---|---|---|---|---|
| band_cover | ≥ 0 MHz | 38.73 MHz | tt | schematic, ring bench | 27579da |
| band_overlap | ≥ 20% | 49.1 % | slow_cold | schematic, ring bench | 27579da |
| ref_spur | ≤ −35 dBc | -56.44 dBc | slow_cold | extracted detector, transistor run | 27579da |
| det_jitter | ≤ 15 ps | 10.22 ps | slow_cold | extracted detector, transistor run | 27579da |
| static_phase | ≤ 300 ps | 275.0 ps | tt sample 17 | extracted detector with the transistor bias and filter, detector-pump bench | 27579da |
| static_phase | ≤ 300 ps | 306.6 ps, unmet | tt sample 14 | extracted detector alone, detector-pump bench | 27579da |
| static_phase_low_supply | ≤ 300 ps | 823.0 ps, unmet | slow_cold sample 7 | extracted detector alone, detector-pump bench | 27579da |
| phase_margin | ≥ 50° | 57.58 deg | slow_cold | model on block benches of the extracted detector | 27579da |
| loop_bw | 1.2 to 3 MHz | 1.543 MHz | fast_hot | model on block benches of the extracted detector | 27579da |
| relock | ≤ 200 ps | 65.37 ps | slow temp=125 | model on block benches of the extracted detector | 27579da |
| cold_lock | ≤ 20 µs (stretch) | 9.598 µs | slow | model with `bundl_ctrl` | 27579da |
| power | ≤ 20 mW | 5.348 mW | tt | extracted detector, transistor run | 27579da |
| agree_peak | ≤ 20% | 1.938 % | fast | model against settling run on the extracted detector | 27579da |
| agree_settle | ≤ 20% | 19.73 % | tt | model against settling run on the extracted detector | 27579da |
| lock_typical | ≤ 50 ps | 7.214 ps | tt | extracted detector, settling run | 27579da |
| lock_corners | ≤ 50 ps | 10.74 ps | slow | extracted detector, settling run | 27579da |
| fd_silent | 0 | 0 | all five | extracted detector, transistor run | 27579da |
| logic_bench | 0 | 0 | tt | logic bench, RTL | 27579da |
| logic_reset | 0 | 0 | tt | reset test, RTL | 27579da |
| replica_margin | ≥ 60° (own row) | 70.3 deg | fast | extracted detector, hold bench | 27579da |
| hold_bandwidth | ≥ 15 MHz (own row) | 26.33 MHz | slow_cold | extracted detector, hold bench | 27579da |
| hold_peaking | ≤ 3 dB (own row) | 0.7731 dB | fast_hot | extracted detector, hold bench | 27579da |
| pump_match | ≤ 1.2% (own row) | 0.5259 % | slow_cold | extracted detector, pump bench | 27579da |
| ring_start | ≥ 100 MHz (own row) | 360.7 MHz | slow_cold vdd=1.71 | schematic, start-up bench | 27579da |
| pullin_worst | ≤ 128 cycles (own row) | 103 cycles | tt | model with `bundl_ctrl`, logic bench | 27579da |

The rows of the noise budget, the post-divider and the logic's flow are
not built yet and are listed in `signoff/pending`, with the project's own
open items. `static_phase_low_supply` is not met: at `slow_cold` the
offset peaks at 1.0 to 1.2 V, between the bench's former three voltages,
at about 370 to 400 ps without mismatch, because the UP and DN switches
there conduct through opposite halves that their clocks drive one loaded
inverter apart (design notes 5.23). The detector's own `static_phase`
misses by one sample of 20 at tt (306.6 ps at 0.5 V). In the run above
17 of the 20 samples at `slow_cold` and one of 20 at `fast_hot` (330.2 ps)
read over 300 ps. The worst, 823.0 ps at 0.6 V in `slow_cold` sample 7,
stands alone between its neighbouring voltages: at ss, −40 °C and 1.71 V
the UP div_q switches leave a band of `sp` where neither half passes the
pump current, traced in a sample of the pass-gate tree, and this
sample's rest levels of `sp` match it (design notes 5.25). Three
recorded attempts at the row were taken back (design notes 5.23 to
5.25). Both rows stay in `signoff/pending`. `agree_settle` at tt is close to its
limit (19.7%, against the project's aim of 10%). The logic bench runs one case, `ref_step_early`, as a listed
miss that its `logic_bench` row does not count, with its reason printed
and kept in `signoff/pending`.

The detector-pump bench took about 2.7 to 6.8 minutes of wall time a run
in the run above (from each run's deck to its last log line), on a
machine that CI kept full (`fast_hot` 2.7 to 3.1, tt 2.8 to 5.1,
`slow_cold` 4.0 to 6.8), against about 1.2 CPU minutes with its former
three voltages (design notes 7.24), and the loop bench 18.0 to 20.2 CPU
minutes a corner (tt 18.6, `slow` 18.0, `fast` 20.2, `slow_cold` 19.2,
`fast_hot` 18.2). The reference spur at `slow_cold` (−56.4 dBc)
stays short of the project's aim of −65 dBc.

### 1.1 Detector layout

`layout/detector.tcl` draws the detector in Magic from explicit
coordinates, with the kit's cells for the frequency detector's logic, and
writes `build/layout/detector.gds`. The cell is 243.5 by 271.0 µm
(65 988 µm²). In the clean-clone run of 55ec9b5 its extraction held
5173 fF of wiring capacitance, 1.9 pF of it between the MIM array's plates
on `x` and `fd` beside their 40 pF. The frequency detector's kit-cell row
was extended 16.1 µm to the left for the retiming flip-flop of `fd_en`,
Q3's flip-flop with enable and the `q1` buffer, in free space beside the
buffer columns, and `fd_en` and `q1` are pins on the left edge (design
notes 10.4). In the run above it passed signoff's
DRC (the kit's KLayout deck and Magic's full rules) and LVS, and the
planted layout fault, a missing via2 on the UP source rows' drain tracks,
was caught by LVS.

![Detector layout](doc/plots/detector_layout.png)

The plot was made by `layout/render.py` (`make layout-plot`) from the GDS
of commit c09a6fa, the same as that of the run above. The MIM array lies at the bottom, with `fd` on metal3
and metal5 and `x` on the metal4 plate between them. Above it the PD pump
(left) and the replica OTA with the hold buffer (right) face each other
across a channel that carries `cp`, `hold`, `x`, `vbp` and `ib_pump`, and
the buffers with the kit cells (upper left) and the FD pump (upper right)
sit on top. The UP and DN current sources are point-symmetric
common-centroid arrays with end dummies, the DN switch set is the mirror
of the UP set about the axis where `cp` leaves, and the reference and
divided clocks stay between the buffers and the PD switches, so `cp` and
`fd` cross no clock.

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient](doc/plots/lock_transient.png)

Both plots were made by `bundl/plots.py` from the run of `make lock` on a
fresh clone of commit f470607 at the typical corner, with the gated FD in
the extracted detector. It took 17.8 minutes of wall time, with helpers'
simulations on the machine, and met every row at tt (for example
`lock_wander_ps = 7.2142`, `agree_settle` 19.7%). The lock transient shows
the loop model's response to the same step beside the settling run.

## 2 Commands

Two commands do all the set-up and work on a fresh machine. The first is
the main job and writes its plots into `doc/plots/`. The second is the test
command that `.ci/run` calls after installing the Python packages, Icarus
and Verilator where the machine lacks them.

| Command | What it does |
|---|---|
| `make lock` | Netlists the schematics, draws the detector's layout, runs the ring and loop benches at the typical corner side by side, writes `doc/plots/tuning_curves.png` and `doc/plots/lock_transient.png`, and prints the table of what is met and open at that corner, whatever the verdict |
| `make test` | What CI runs: the detector's layout from its script, the pytest suite of the measurement and model code beside `signoff run` of `signoff/bundl.toml`, `signoff run` of every other configuration in `signoff/` once that run reaches its faults or ends, each whole, then their logs and the list of open items |

`make layout` writes `build/layout/detector.gds` from `layout/detector.tcl`
with Magic, and `make layout-plot` renders it to
`doc/plots/detector_layout.png` with KLayout's Python module
(`$PYTHON_EXE`). `make crossings` runs the ring and detector-pump benches at the crossings
of the ranges (`doc/crossings.rst`), `make startup-sweep` starts the ring
from its stopped state over the ranges (about 45 minutes with four jobs),
`make pullin` compares the model's pull-in through the frequency detector
with the transistor bias, detector and filter around the fitted ring, with
the logic's FD gate co-simulated from its SystemVerilog through
`d_cosim`, from 1.5% and 4% below and above 800 MHz at tt and 4% below
and above at `slow` and `fast` (about 30 CPU minutes a start, eight
starts), and `make behav` runs the behavioural loop of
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
| `rtl/` | `bundl_ctrl`, with its Gray counter, reference-loss watch in the `div_i` domain and the FD gate `bundl_fd_gate`, and the gate's wrapper for `d_cosim` |
| `model/` | The real-number model of the analog core and its two model benches |
| `tb/` | The logic bench around the model (Verilator) and the reset test (Icarus) |
| `benches/` | The ring, start-up, detector-pump, hold and behavioural-loop decks, the start-up sweep, and the crossings and pull-in configurations |
| `bundl/` | Measurement code, the core's deck text and block measurements shared by the loop, model, pump and pull-in benches, the loop equations and the logic bench's runner |
| `tests/` | pytest tests, their own cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `doc/` | Design review, design notes, the crossings and plots |
