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
part is not built yet points at its row in ``signoff/pending``.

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
     - ``phase_margin`` and ``loop_bw`` (model bench, pending). The bias
       cell's own run of ib_pump·R1 over corners is in the block notes.
   * - R2
     - The gain window ignored half a reference period of sampling delay,
       and ×0.66 gave 1.18 MHz.
     - serious
     - R1 is 16 kΩ. Worked with the delay, the window is ×0.70 to ×1.58.
     - ``agree_peak`` and ``agree_settle``, both met at every corner in
       the clean-clone runs of eb00535 and 4960f12. The transistor loop
       prints its step peak and settling time.
   * - R3
     - Half the ring current from ``vctrl`` gives 870 MHz/V and ×2.5 per
       band.
     - serious
     - 10 to 20% of the current comes from ``vctrl`` through a degenerated
       device. The bank unit is 0.15 C0.
     - ``band_cover`` and ``band_overlap``. The ring bench prints Kvco at
       ``vmid`` for each band.
   * - R4
     - 80 µA of FD pump across R1 clips ``cp`` and kicks the phase across the
       PD's window.
     - serious
     - The FD pump feeds the top plate of C1 through the filter port ``fd``.
     - ``spice/bundl_core.spice`` wires ``fd`` to the filter's C1 node, and
       ``fd_silent`` counts FD pulses in the locked transistor run. Model
       cold starts are pending.
   * - R5
     - A band search on the FD's sign locks to a harmonic and reads a dead
       ring as success.
     - serious
     - A Gray counter on ``div_i`` decides each trial, and lock needs the
       count too.
     - Logic bench (pending, ``bundl:spec:logic_bench``).
   * - R6
     - Standby and reset cut ``clk_out`` pulses, and the post-divider loses
       state in standby.
     - serious
     - The post-divider parks the output at a low phase and keeps its state
       in static flops.
     - ``glitch_free`` (pending, post-divider not built).
   * - R7
     - At 45% duty the 800 MHz pulse is 0.90 of the half period, before any
       switch skew.
     - serious
     - The 800 MHz path holds 48 to 52% duty, and the row is 0.95.
     - The loop bench prints ``duty_pct`` of ``clk_out`` at 800 MHz at every
       corner. ``glitch_free`` is pending.
   * - R8
     - The static phase budget had no margin and no leakage term.
     - serious
     - 120 ps random, 60 ps systematic, 40 ps skew and 30 ps leakage. Long
       or HVT devices on ``cp`` and ``fd``.
     - ``static_phase`` (pending, detector-pump bench not built).
   * - R9
     - The jitter budget integrated L, not S_φ = 2L, and came to 12.2 ps.
     - serious
     - The ring is budgeted at −96 dBc/Hz at 1 MHz.
     - ``rand_jitter`` (pending, noise bench not built).
   * - R10
     - A divider reset with ``div_q`` low sets ``lol`` and starts a
       recalibration in standby.
     - minor
     - The divider resets to ``div_i`` = ``div_q`` = 1.
     - The loop bench starts every run from that reset state, and the
       divider's own block run checks it. The logic's assertion is pending.
   * - R11
     - ``q2`` and ``q3`` captured on the edge that launches them.
     - minor
     - The logic samples them on the falling reference edge.
     - Logic bench (pending).
   * - R12
     - Relock starts with 1 to 3.5 ns of phase error.
     - minor
     - The divider release is retimed on the ring clock, and the OTA holds
       ``cp`` at the filter voltage in standby.
     - ``relock`` (pending, model bench not built).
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
     - The wall time of each CI run, recorded in the README.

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
     - Pending: logic and post-divider not built (``case_recal_park``).
   * - S2
     - OUTSEL from 1 to 2 changes both select bits, and a ring edge between
       them selects 800 MHz for one cycle.
     - serious
     - The select bits are held stable and loaded by a single retimed
       request one reference cycle later. The post-divider bench skews the
       select bits.
     - Pending: post-divider not built (``case_select_skew``).
   * - S3
     - At the fast corner band 7 counts 67 and sets ``cal_fail`` although
       0.11 V of ``vctrl`` would reach 800 MHz.
     - serious
     - An end band fails only when its count shows 800 MHz outside its 0.5
       to 1.3 V range (below about 54 or above about 74). Otherwise the
       pumps are enabled. Both ends are tested.
     - Pending: logic not built (``case_end_band``).
   * - S4
     - Lock stays high through standby, and a relock that cannot succeed
       leaves ``lock`` = 1, ``lol`` = 0 and the output parked for ever.
     - serious
     - Lock is cleared on standby entry. A relock timer starts on exit, and
       on time-out ``lol`` is set and automatic recalibration is enabled
       again. The logic bench has a relock that cannot succeed.
     - Pending: logic not built (``case_failed_relock``).
   * - S5
     - In standby the OTA had no copy of the held filter voltage, so ``cp``
       and ``fd`` drift to a rail and the open hold switches leak.
     - serious
     - The detector has a high-impedance sense port ``vsense`` on the
       filter's ``vctrl``, and holds ``cp`` and ``fd`` at it while the pumps
       are disabled. Hold leakage is measured with the real detector.
     - ``vsense`` is wired in ``spice/bundl_core.spice``. The standby run
       with the real detector is pending (``case_standby_sense``).
   * - S6
     - A 16.67 MHz reference wraps the 7-bit count to 64 and gives a false
       lock at three ring cycles per reference cycle.
     - serious
     - The Gray counter's difference is added up every reference cycle in a
       wider, saturating count, used for search and lock. The logic bench
       has the 16.67 MHz case.
     - Pending: logic not built (``case_count_wrap``).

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

