..
   ----------------------------------------------------------------------
   design_review.rst    Review findings and where each is covered
   ----------------------------------------------------------------------

BUNDL design review
===================

1 Findings on the architecture
------------------------------

The architecture was reviewed before design work began, by hand calculation
and without simulation. Each finding below keeps its failing case, its
severity, the fix taken and the test or run that covers it. A finding whose
part is not built yet points at its row in ``signoff/pending``. The runs
named are the clean-clone run of 55ec9b5 for the ``bundl`` configuration
and a run of 2450af0 for the ``detector`` configuration, as in the README's
results.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pump current scaled with the band code, or taken from the beta
       multiplier, spreads Icp·R1·Kvco beyond the 1.2 to 3 MHz window
       (band 7 gives ×1.73, temperature ×0.66 to ×1.58).
     - serious
     - Icp does not depend on the band. The pump reference is a voltage
       across a poly resistor of R1's type, so Icp·R1 is a ratio.
     - ``phase_margin`` and ``loop_bw`` (model bench on block runs of the
       extracted detector), met at every corner in 55ec9b5, worst 57.6° at
       ``slow_cold`` and 1.54 MHz at ``fast_hot``. The pump and model
       benches print the PD and FD pump currents at every corner.
   * - R2
     - The gain window ignored half a reference period of sampling delay,
       and ×0.66 gave 1.18 MHz.
     - serious
     - R1 is 16 kΩ. Worked with the delay, the window is ×0.70 to ×1.58.
     - ``agree_peak`` and ``agree_settle``, both met at every corner in
       55ec9b5, worst 1.99% at ``fast`` and 18.3% at ``slow`` (finding B4).
       The transistor loop prints its step peak and settling time.
   * - R3
     - Half the ring current from ``vctrl`` gives 870 MHz/V and ×2.5 per
       band.
     - serious
     - 10 to 20% of the current comes from ``vctrl`` through a degenerated
       device. The bank unit is 0.15 C0.
     - ``band_cover`` and ``band_overlap`` (ring bench), met at every
       corner in 55ec9b5, worst 38.7 MHz at tt and 49.1% at ``slow_cold``.
       The ring bench prints Kvco at ``vmid`` for each band.
   * - R4
     - 80 µA of FD pump across R1 clips ``cp`` and kicks the phase across the
       PD's window.
     - serious
     - The FD pump feeds the top plate of C1 through the filter port ``fd``.
     - ``spice/bundl_core.spice`` wires ``fd`` to the filter's C1 node.
       ``fd_silent`` (loop bench) read 0 at all five corners in 55ec9b5,
       and ``cold_lock`` (model bench with ``bundl_ctrl``) 9.52 µs at
       ``slow``, on the model's FD rule (finding B1).
   * - R5
     - A band search on the FD's sign locks to a harmonic and reads a dead
       ring as success.
     - serious
     - A Gray counter on ``div_i`` decides each trial, and lock needs the
       count too.
     - ``logic_bench``, 0 failures in 168 cases in 55ec9b5, among them
       ``dead_ring``, ``count_wrap``, ``ref_slow`` and ``ref_fast``.
   * - R6
     - Standby and reset cut ``clk_out`` pulses, and the post-divider loses
       state in standby.
     - serious
     - The post-divider parks the output at a low phase and keeps its state
       in static flops.
     - ``glitch_free``, not built yet (``bundl:spec:glitch_free`` and
       ``postdiv`` in ``signoff/pending``). The logic's park through reset
       and standby is in ``logic_bench`` (finding P1).
   * - R7
     - At 45% duty the 800 MHz pulse is 0.90 of the half period, before any
       switch skew.
     - serious
     - The 800 MHz path holds 48 to 52% duty, and the row is 0.95.
     - The loop bench prints ``duty_pct`` of ``clk_out`` at 800 MHz in
       every run. ``glitch_free`` is not built yet
       (``bundl:spec:glitch_free`` in ``signoff/pending``).
   * - R8
     - The static phase budget had no margin and no leakage term.
     - serious
     - 120 ps random, 60 ps systematic, 40 ps skew and 30 ps leakage. Long
       or HVT devices on ``cp`` and ``fd``. The lines were restated with
       one for switch charge (finding B7).
     - ``static_phase`` (detector-pump bench, 20 samples at tt): 277.7 ps
       with the transistor bias and filter in 55ec9b5, and 252.8 ps on the
       extracted detector alone in 2450af0. The samples at 1.71 V are
       finding B2.
   * - R9
     - The jitter budget integrated L, not S_φ = 2L, and came to 12.2 ps.
     - serious
     - The ring is budgeted at −96 dBc/Hz at 1 MHz.
     - ``rand_jitter``, not built yet: the noise bench is
       ``bundl:spec:rand_jitter`` in ``signoff/pending``. ``det_jitter``
       (9.92 ps at ``slow_cold`` in 55ec9b5) covers only the
       deterministic part.
   * - R10
     - A divider reset with ``div_q`` low sets ``lol`` and starts a
       recalibration in standby.
     - minor
     - The divider resets to ``div_i`` = ``div_q`` = 1.
     - ``logic_bench`` case ``standby_hold`` (``div_i``, ``div_q`` and
       ``q2`` high, band and ``lol`` unchanged through 1 ms of standby), in
       55ec9b5. The loop bench starts every run from that reset state.
   * - R11
     - ``q2`` and ``q3`` captured on the edge that launches them.
     - minor
     - The logic samples them on the falling reference edge.
     - ``logic_bench`` in 55ec9b5, around the model, whose ``q2`` and
       ``q3`` change on the rising reference edge in every case.
   * - R12
     - Relock starts with 1 to 3.5 ns of phase error.
     - minor
     - The divider release is retimed on the ring clock, and the OTA holds
       ``cp`` at the filter voltage in standby.
     - ``relock`` (model bench with the hold leakage measured in standby),
       met at each corner's process at 125 °C in 55ec9b5, worst 64.8 ps at
       ``slow``, and the relock of ``logic_bench`` case ``standby_hold``.
   * - R13
     - The filter had no ``vdd`` for the wells of its transmission gates.
     - minor
     - ``vdd`` is a port of ``filter``.
     - The netlist of ``bundl_core``.
   * - R14
     - One sign-off run needed 45 minutes.
     - minor
     - Runs are spread over the cores, the loop bench states its minutes,
       and mismatch runs at the typical corner only.
     - The wall time of each CI run, recorded in the README: 26.3 minutes
       for 55ec9b5 (finding B8).

2 Cases from the second review
------------------------------

A second reading of the plan and the specification gave the cases below. They
were found by reading, not by simulation. Each is kept with the rule it adds
to the part it concerns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - A recalibration or band override while ``clk_out`` is live runs the
       ring at up to 1280 MHz, which gives 488 ps pulses against 625 ps.
     - serious
     - The logic parks ``clk_out`` and waits for the park to complete before
       any recalibration or band change, and releases it only once lock is
       qualified again.
     - ``logic_bench`` cases ``recal_park`` and ``override_park`` (no band
       moves until two cycles after the park) in 55ec9b5. The post-divider
       side is not built yet (``postdiv`` in ``signoff/pending``).
   * - S2
     - OUTSEL from 1 to 2 changes both select bits, and a ring edge between
       them selects 800 MHz for one cycle.
     - serious
     - The select bits are held stable and loaded by a single retimed
       request one reference cycle later. The post-divider bench skews the
       select bits.
     - Not built yet: ``case_select_skew`` and ``postdiv`` in
       ``signoff/pending``.
   * - S3
     - At the fast corner band 7 counts 67 and sets ``cal_fail`` although
       0.11 V of ``vctrl`` would reach 800 MHz.
     - serious
     - An end band fails only when its count shows 800 MHz outside its 0.5
       to 1.3 V range (below about 54 or above about 74). Otherwise the
       pumps are enabled. Both ends are tested.
     - ``logic_bench`` cases ``end0_inside``, ``end0_outside``,
       ``end7_inside`` and ``end7_outside`` in 55ec9b5 (finding P2).
   * - S4
     - Lock stays high through standby, and a relock that cannot succeed
       leaves ``lock`` = 1, ``lol`` = 0 and the output parked for ever.
     - serious
     - Lock is cleared on standby entry. A relock timer starts on exit, and
       on time-out ``lol`` is set and automatic recalibration is enabled
       again. The logic bench has a relock that cannot succeed.
     - ``logic_bench`` cases ``failed_relock_auto`` and
       ``failed_relock_manual`` and the lock check of ``standby_hold`` in
       55ec9b5.
   * - S5
     - In standby the OTA had no copy of the held filter voltage, so ``cp``
       and ``fd`` drift to a rail and the open hold switches leak.
     - serious
     - The detector has a high-impedance sense port ``vsense`` on the
       filter's ``vctrl``, and holds ``cp`` and ``fd`` at it while the pumps
       are disabled. Hold leakage is measured with the real detector.
     - ``vsense`` is wired in ``spice/bundl_core.spice``. The model bench
       measures the hold leakage in standby on the transistor core with the
       extracted detector at every corner for ``relock``, and
       ``replica_margin``, ``hold_bandwidth`` and ``hold_peaking`` hold in
       standby as well as pumping, all in 55ec9b5.
   * - S6
     - A 16.67 MHz reference wraps the 7-bit count to 64 and gives a false
       lock at three ring cycles per reference cycle.
     - serious
     - The Gray counter's difference is added up every reference cycle in a
       wider, saturating count, used for search and lock. The logic bench
       has the 16.67 MHz case.
     - ``logic_bench`` case ``count_wrap`` (a 16.67 MHz reference) in
       55ec9b5.

3 Findings on the first loop and the changed plan
-------------------------------------------------

The first loop on transistors was reviewed from its netlists, its settling
waveform at the typical corner and its benches, with the ring bench run at
the two crossings, and the plan changed with it was read once more. Each
finding is kept below with its failing case, severity, fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The detector's replica trim loop (``x``, ``vc``, ``vbp``) crossed
       over near 2.3 MHz with about 11° of margin, so the phase error at
       the typical corner sat flat and stepped every 0.45 µs.
     - serious
     - ``CX`` on ``x`` is 40 pF of stacked MIM, which makes its pole
       dominant. It returns to ``fd``, so ``x`` follows the filter at once
       and the loop trims only the mismatch, and the replica amplifier
       senses ``fd`` while pumping and in standby (design notes 5.11 and
       5.13).
     - The project's row ``replica_margin`` (``pdcp.replica_pm_deg``, at
       least 60° while pumping and in standby) at every corner, and
       ``lock_typical``.
   * - L2
     - The lock window restarted at 200 steps a ring cycle from a run at
       50, so the ring ran 0.12% fast after the restart and the loop's
       answer of about 190 ps read as deterministic jitter.
     - serious
     - The loop bench measures the open-loop frequency at both steps from
       the preset and moves the filter's nodes, and the detector's nodes
       that sit at the filter voltage, by −Δf/Kvco at the restart.
     - ``loop.window_slope_ps``, the phase slope over the window's first
       three cycles, printed with every loop run, and ``det_jitter``. Each
       run-in now starts from the settling run's end and lasts 15 cycles,
       and the ring's band bank no longer creeps after enable (design notes
       4.7). The slope is met at ``slow`` only (+0.72 ps a cycle, +1.45 to
       +3.27 elsewhere, clean-clone run of 4960f12) and stays open in
       ``signoff/pending`` after four starts (design notes 5.7).
   * - L3
     - A preset within 0.3% and a release up to 1.5 ns before the first
       reference edge put a frequency step and a DN-only kick on top of the
       1 ns phase step.
     - serious
     - The preset is trimmed to 0.01% at the settling run's own step. The
       divider, pumps and hold switch are released together on a reference
       edge while ``div_i`` and ``div_q`` are high from reset, so UP and DN
       start together, and the next reference edge carries the step. The
       model starts from the same measured state.
     - ``agree_peak`` and ``agree_settle``. The settling run also closes
       the filter's hold switch from its start, so its channel charge is
       no part of the step (design notes 5.9). The loop bench prints
       ``preset_error_ppm`` and ``step_start_ps``.
   * - L4
     - Counting falling edges of ``q2`` reads 0 for a ``q2`` that fell
       before the window and stays low.
     - minor
     - ``fd_pulses`` counts the reference cycles whose falling edge finds
       ``q2`` low.
     - ``fd_silent``, and the pytest cases of ``count_low_samples``.
   * - L5
     - At ``fast_hot`` band 7 never went below 824 MHz, because the ring's
       starving current came from the beta multiplier and rose with
       temperature.
     - serious
     - The ring's starving current is mirrored from the pump reference, a
       voltage across high-po resistors, instead of the beta multiplier.
     - ``band_cover`` and ``band_overlap`` at ``fast_hot`` and every other
       corner, and at the three crossings outside CI.
   * - L6
     - The ring bench sized its first window from a 500 ps guess, so at
       ``slow_cold`` band 0's 983 ps period was never measured and no figure
       was printed.
     - serious
     - The bench counts the ring's rises before it measures and reruns a
       window that holds too few, so any ring from about 170 MHz to 3 GHz
       is measured.
     - ``band_cover`` at ``slow_cold``, and the pytest cases that run the
       bench's measuring steps on small kit rings near 200 MHz and 3 GHz.
   * - L7
     - The loop bench took 76 to 86 CPU minutes a corner in a clean-clone
       run, within 4% of its 90-minute limit.
     - serious
     - The specification's two-run form: a 2 µs settling run with the ring
       and divider fitted at the corner around the transistor bias,
       detector and filter, and a transistor run started in lock with a
       10-cycle window at 200 steps. Each run prints its CPU minutes.
     - The minutes stated in the README for the named run: 41.7 to 47.2
       CPU minutes and 48 to 54 minutes of wall time a corner, against a
       limit of 60, on a host on which every bench took more CPU time than
       in the run before (27.5 to 30.8 CPU minutes there, and 27.2 at
       ``slow`` while designing), so the aim of 25 is not met. The 15-cycle
       run-in and the settling run's tighter tolerance added about five
       (design notes 5.7 and 7.5).
   * - L8
     - ``make lock`` ran 80 minutes and stopped with an error, because
       ``signoff sim`` exits non-zero while a row is missed, and it never
       ran the ring bench.
     - serious
     - ``make lock`` runs the ring and loop benches at the typical corner,
       writes both plots, and prints the table of what is met and open
       whatever the verdict.
     - A run of ``make lock`` on a fresh clone of 4960f12: exit 0, both
       plots and the table written, in 50 minutes of wall time beside a
       clean-clone CI run on the same cores. The 30 minutes asked for was
       not shown alone, and the loop bench took 43.9 CPU minutes in it.
   * - P1
     - OUTSEL written 1 then 2 and a reset back to 0 send no request toggle,
       so the post-divider keeps 200 MHz.
     - serious
     - The post-divider loads ``sel`` on every ring cycle while ``park`` is
       asserted. The logic asserts ``park`` through reset, standby and
       relock.
     - Logic bench (park through reset and standby). The post-divider side
       is pending with the post-divider.
   * - P2
     - Fixed end-band count limits fail a good end band at ``slow_cold`` and
       pass a bad one at 1.71 V.
     - serious
     - An end band is judged by the loop, which is closed on it, and
       ``cal_fail`` is set if lock is not qualified before the acquisition
       timer runs out.
     - Logic bench cases with each end band just inside and just outside
       reach.
   * - P3
     - A search that ends 5% off pulls in with ``q2`` low, sets ``lol`` and
       recalibrates to the same band for ever.
     - serious
     - Loss of lock and recalibration are frozen after every search,
       override and standby exit until lock is qualified or the acquisition
       timer runs out.
     - Logic bench case that starts the loop 5% off.
   * - P4
     - A reference stuck high halts the logic with lock asserted and drives
       ``vctrl`` past 1.3 V with a live ``clk_out``.
     - serious
     - A reference-loss counter in the ``div_i`` domain parks ``clk_out``,
       disables the pumps and forces lock low after 8 cycles.
     - Logic bench cases with the reference stopped high and low.
   * - P5
     - With automatic recalibration off, a failed relock leaves the state
       neither locked nor failed, so standby is refused for ever.
     - minor
     - The time-out sets ``cal_fail`` as well.
     - Logic bench's failed relock with recalibration off.

4 Findings on the logic, the model and the five corners
-------------------------------------------------------

The landed logic, model and benches were read, and cases that the benches
did not have were run: the logic bench around the model with the reference
off 50 MHz and with reset at many points of a search, ring starts from the
stopped state at points of the ranges that are not corners, and the stage
times of a clean-clone loop bench. Each finding is kept below with its
failing case, severity, fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - With the typical parameters, a reference a few hundred ppm off
       50 MHz or a reset at some points of a search ended on band 3 with
       ``vctrl`` swinging by about ±100 mV and ``q2`` low in bursts. The
       256-cycle acquisition timer ran out and the logic failed for good
       with automatic recalibration on (three of ten reset points).
     - serious
     - The FD pumped in every cycle of a slip, which turned the frequency
       error round instead of removing it, and with the sign of the
       previous slip. It now pumps for the first four cycles of a slip,
       with the sign of the side the phase left the window by, plus one
       cycle on every eighth edge that the phase dwells outside the window
       (design notes 5.15). The pump stays at four times the PD's. The
       model and the behavioural detector have this FD. Three drawn
       circuits of it followed the rule on transistors but made the
       benches too long for the sign-off run and were taken back out of
       the detector (5.15, 5.18 and 5.19), so the transistor detector keeps
       the old FD (open as ``fd_circuit``). A
       time-out
       after a search or override starts a new search, up to three in a
       row, before ``cal_fail``.
     - ``logic_bench`` with 142 pull-in cases (17 reference frequencies
       within ±0.1% and 10 reset points a search at each corner's
       parameters) and the retry cases, and the project's own row
       ``pullin_worst`` (at most 128 cycles, half the timer).
       ``make pullin`` compares the model's FD path with the transistor
       detector and filter from 1.5% off at tt, on the old FD and on both
       drawn circuits of the new one (design notes 5.17).
   * - A2
     - At ss, 1.89 V and −40 °C, bands 0 and 1 started from the stopped
       ring at ``vctrl`` = 1.1 V ran near 10 MHz for the whole run, and the
       ring bench timed out.
     - serious
     - No second mode of the ring was found. The operating point put the
       control device's source at 221 V, where the kit's model of the
       ``xhigh_po`` control resistor is a negative resistance. A small
       diode to VDD clamps that node, so the false point no longer exists
       (design notes 4.8). The ring bench now stops at once on a ring
       below 100 MHz and prints ``below_range_mhz``.
     - The project's own row ``ring_start`` (start-up bench, every corner
       at 1.71 and 1.89 V). ``make startup-sweep`` outside CI: 504 starts
       over process, supply, temperature, band and 0.5, 0.9 and 1.3 V, and
       168 more at 1.1 V, every one in its proper mode (design notes 7.9).
   * - A3
     - With ``rst_n`` falling 0.1 ns before a reference edge, the ring was
       gated and the band moved at that edge, 0.1 ns after ``park`` rose.
     - serious
     - The ring enable, band, divider reset and pumps keep their state at
       the first reference edge after ``rst_n`` falls, through one flop
       without reset, and take their reset values at the second.
     - Logic bench cases ``reset_before_edge``, ``reset_after_edge``,
       ``reset_random`` and ``reset_ref_stopped`` (reset with the
       reference stopped, design notes 8.11), and the Icarus reset test
       (no unknown output).
   * - A4
     - An override or standby request pending when lock was qualified
       raised lock for one cycle with the output still parked.
     - minor
     - Lock is raised with the park release, and never while a
       recalibration, override or standby request is pending.
     - Logic bench cases ``override_in_search`` and ``standby_in_search``,
       and a monitor that flags lock and park high together in every case.
   * - A5
     - The loop bench took 40 to 46 CPU minutes a corner, and ``.ci/run``
       83 minutes, before the drawn detector, the post-divider, the noise
       bench and the flow.
     - serious
     - The ring measured only where it is used (every band at ``vmid``
       and the lock band's curve), KLU on the ring's decks, the restart
       shift from two short restarts, a first preset run of half length,
       a window that ends 2.5 ns after its last edge, and a run-in of 5
       cycles with the hold switch closed and the release's step taken
       out (design notes 5.7, 5.16, 7.3, 7.10, 7.11 and 9.2). The pump
       deck's stall at ``slow`` came from the stopped ring in it, which is
       now replaced by its reference diode (7.16), and every transient deck
       of the loop and model benches runs on KLU. The logic bench runs once,
       at tt, since it closes the loop around every corner's parameters
       itself. The detector's fault is aimed at the pump bench (7.14)
       instead of the twenty mismatch samples, and the detector-pump
       transients are a sixth shorter (7.6).
     - The wall time of each configuration and the loop bench's CPU
       minutes a corner, stated in the README for the run that it names.
   * - A6
     - The detector-pump deck carried some sixty lines of explanation, and
       the loop bench's docstrings were as long.
     - minor
     - The reasoning moved into the design notes (7.6), and the decks and
       benches keep labels.
     - Reading ``benches/pdcp.spice`` and ``bundl/loop_bench.py``.
   * - A7
     - The loop and model benches imported each other.
     - minor
     - The corner, the deck text, the ngspice runner and the loop
       constants are in ``bundl/core_deck.py``, and the block measurements
       in ``bundl/blocks.py``. Each bench imports them, and neither imports
       the other.
     - Reading the imports of ``bundl/loop_bench.py`` and
       ``bundl/model_bench.py``.

5 Open findings on the extracted detector
-----------------------------------------

The findings still open when the detector was drawn were run again with
its extracted netlist in the clean-clone run of 55ec9b5, whose ``bundl``
configuration is the one of 2450af0. Each is listed below with whether it
holds.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - No.
     - Open part
     - On the extracted detector
   * - L2
     - ``window_slope``, the lock window's phase slope against 1 ps a
       cycle.
     - Still missed: 3.19 to 5.08 ps a cycle over the five corners,
       against 2.76 to 7.85 on the schematic detector, so it stays in
       ``signoff/pending``. ``det_jitter`` holds at 9.92 ps or less.
   * - A1
     - ``fd_circuit``: the transistor detector keeps the FD that pumps in
       every cycle of a slip.
     - The drawn detector is that circuit, so the item stays open.
       ``fd_silent`` holds at 0 at every corner. ``make pullin`` was not
       run on the extracted detector.
   * - A5
     - The sign-off run's time.
     - Holds: 26.3 minutes for the run of 55ec9b5 with the layout checks,
       against 38.7 to 41.4 before. The loop bench took 25.5 to 30.6 CPU
       minutes a corner against 18.9 to 20.9, above the plan's aim of 25.
   * - (open item)
     - ``pdcp_standby_op``: the detector-pump bench's standby operating
       points at ``slow_cold``.
     - All 20 samples at ``slow_cold`` ran on the extracted detector in a
       design-time run. The CI runs' records of the voided runs were
       not read. The schematic's own run at ``slow_cold`` voided 2 of 20 runs on the
       ``xhigh_po`` overflow, so the item stays open.

6 Findings on the extracted detector
------------------------------------

The drawn detector, its extraction into the loop and the repairs of
acquisition were read, a clean clone of 1bd3ef0 was run whole, and cases
that the benches lack were run: the detector-pump bench with 20 mismatch
samples at ``slow_cold`` and ``fast_hot`` on the extracted detector, the
ring bench at ss, 1.89 V and −40 °C, where both band rows were met, and
cold starts of the logic around the model with the reference up to 5% off
50 MHz. The changed plan was then read against the specification by hand
(B7 to B10). Each finding is kept below with its failing case, severity,
the fix as the project now makes it and the test or run that covers it. A
covering run not yet made in this project reads "not run yet".

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The transistor FD pumps in every cycle of a slip, while the model,
       the logic bench and the behavioural loop bound it. From 1.5% below
       800 MHz at tt the transistors took 56 FD cycles and locked at
       reference cycle 214, against 9 and 112 in the model.
     - serious
     - The slip register and the dwell count are in the logic
       (``bundl_fd_gate`` in ``bundl_ctrl``), which samples ``q1``, ``q2``
       and ``q3`` on the falling reference edge and drives ``fd_en``. The
       detector keeps Q1 and Q2, takes the exit side's sign in Q3, a kit
       flip-flop with enable, retimes ``fd_en`` on the rising edge, and
       pumps only while Q2 is low and the retimed gate is high. The model
       takes ``fd_en`` and keeps no copy of the rule (architecture,
       section 2.1).
     - ``make pullin``'s starts, the transistor bias, detector and filter
       with the logic's gate co-simulated against the model: all eight
       starts were run, and four agree within ten cycles (design
       notes, section 8.14). The comparison stays open as
       ``pullin_agreement``. The detector's FD on transistors against
       the gate: the check decks of design notes, section 5.22.
       ``logic_bench`` and ``pullin_worst`` on the gate: the logic bench
       on 0c463ad, 170 cases with no failure besides the listed miss
       ``ref_step_early``, worst pull-in 103 cycles (section 8.12).
   * - B2
     - The mismatch samples run at tt only. On the extracted detector
       ``slow_cold`` read up to 313.8 ps and ``fast_hot`` up to 290 ps,
       and the offset at each control voltage spread with a sigma of 86
       to 108 ps, about three times the random share of the budget.
     - serious
     - The locked row ``static_phase_low_supply`` holds 20 samples at
       ``slow_cold`` and ``fast_hot`` to 300 ps. The random share is 100 ps
       of a 250 ps budget, a sigma near 40 ps at each voltage (0.8% of UP
       to DN current), for which the detector's devices are sized from
       their areas (architecture, section 5).
     - ``static_phase`` and ``static_phase_low_supply`` in the
       ``detector`` configuration. The second row is unmet at
       ``slow_cold`` (finding C1) and stays in ``signoff/pending``; the
       resizing to the budget is not landed.
   * - B3
     - ``slow_cold`` sample 13 was voided by an ngspice error in the
       detector-pump bench's standby operating point (``out of range for
       ^`` in an ``xhigh_po`` body during gmin stepping), so the row
       could not be judged.
     - serious
     - A starting solution for the standby operating points.
     - ``static_phase_low_supply`` at ``slow_cold``, in which any voided
       sample fails the row. The bench's starting solution (design notes,
       section 7.19) ran all 20 samples there with no ngspice error and no
       gmin stepping in a design-time run.
   * - B4
     - ``agree_settle`` rose from 5 to 7% on the schematic detector to
       17.8% at tt and 18.3% at ``slow`` on the extracted one, near its
       20% limit. At tt the transistors settled in 1.075 µs against the
       model's 0.884 µs.
     - serious
     - What the extraction adds that the block measurements miss is
       found and measured into the model.
     - ``agree_settle`` at every corner, with 10% as the project's aim.
       The cause is under study (the PD's charge beyond the pump currents
       times the pulse widths, measured over the phase) and is not in the
       model yet, so the aim stays open as ``agree_settle_aim``.
   * - B5
     - The bias block's ``xm5`` (``pfet_01v8``, W 0.42 µm, L 20 µm) lay in
       a model bin whose Pclm is negative at ss, a fatal BSIM check that
       signoff's start-up file turns off.
     - minor
     - ``xm5`` is W 0.56 µm, L 20 µm, in the bin above 0.55 µm, whose
       Pclm is positive, and still pulls up less than 1 µA (design notes,
       section 1.6).
     - The bias cell at ss outside signoff with the check on, and the
       start-up bench at ``slow_cold``, pump and model benches at
       ``slow`` and ring bench at tt, on 422f358 (design notes, section
       1.6). The loop bench at ss: the clean-clone run of fbce9a9.
   * - B6
     - The review table still said "pending" for parts built since: the
       pump and loop gain rows, the logic bench, the static phase and
       relock rows.
     - minor
     - Each row of sections 1 and 2 names the row or run that covers it
       now.
     - Reading sections 1 and 2.
   * - B7
     - The static phase budget had no line for the charge that closing
       switches share with ``cp``. At ``slow_cold`` and 1.3 V on ``cp`` a
       stack's middle node of about 1.5 fF draws 2.0 fC from ``cp`` when
       it next closes, and the UP stack returns 0.6 fC, a net 70 ps.
     - serious
     - A fifth line of 50 ps (1 fC) for switch charge, and each PD
       stack's inner nodes rest on the OTA-held node while the stack is
       off (architecture, section 5).
     - ``static_phase_low_supply``, which stays in ``signoff/pending``.
       The charge that each closing shares with ``cp`` on the drawn
       detector is not measured yet.
   * - B8
     - The plan gave the detector-pump bench 1 minute a sample against
       about 4 measured. With 60 runs in the detector's configuration, 24
       in the loop's and the loop bench at up to 31 CPU minutes a corner,
       the run needs about 400 CPU minutes, 50 minutes on 8 cores.
     - serious
     - The detector-pump bench is held to 2 CPU minutes a run with a lean
       static phase search, and the budget is restated from measured
       times: 60 minutes of wall time with every part built, aiming at 30
       (architecture, section 5).
     - The detector-pump bench took 1.1 to 1.3 CPU minutes a run
       (design notes, section 7.20), with the replica and hold-buffer
       figures in a hold bench of their own (section 7.21), and the
       README states the wall time of the clean-clone run it names.
   * - B9
     - The pull-in comparison ran at tt only, where four FD cycles move the
       ring by 4.8%, against 2.8% at ``slow`` and 7.6% at ``fast``, and a
       start inside the PD's window never opens the FD.
     - serious
     - Starts from 1.5% and 4% off on both sides at tt and from 4% off at
       ``slow`` and ``fast``, each with the phase outside the window
       (architecture, section 6).
     - ``make pullin``, recorded in the design notes against the model
       (section 8.14): all eight starts were run, and four agree within ten
       cycles.
   * - B10
     - In lock Q3 holds the sign of the lock position's Q1. A 7 ns step of
       the reference's phase takes Q2 low on the other side, and four FD
       cycles pump against the PD, so the loop slips a cycle that the PD
       alone corrects in about five.
     - serious
     - A burst starts only when the first sample outside the window lies
       in the quadrant next to the side that Q3 names, with Q1 the inverse
       of Q3 (architecture, section 2.1).
     - ``logic_bench`` cases ``ref_step_late`` and ``ref_step_early``, in
       which no FD cycle pumps against the phase error. The late step
       passes. The early step lands beside the side Q3 names, bursts as a
       slip would and takes the ring to 844.8 MHz with ``clk_out`` live,
       so it is a listed miss (``ref_step_early`` in
       ``signoff/pending``, design notes, section 8.12).
   * - (also seen)
     - With the reference 3% fast (51.5 MHz) at ``slow_cold``, the search
       chose band 0 by its count at ``vmid``, whose floor of 828 MHz lies
       above the 824 MHz asked, and lock was qualified and then lost. 29
       of 30 starts from 47.6 to 52.4 MHz held lock.
     - none
     - None: the reference lies outside the specification.
     - The review's cold starts of the logic around the model. The
       project has no case for it.

7 Finding on the static phase between the bench's points
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``slow_cold``: about 400 ps at 1.0 to 1.2 V, between the bench's
       points.
     - serious
     - Bench in 0.1 V steps with the divider's quadrature; three
       attempts taken back.
     - ``static_phase_low_supply``, pending (design notes, sections 5.23
       to 5.25).
