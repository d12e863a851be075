..
   ----------------------------------------------------------------------
   design_notes.rst    Design failures met, with cause and fix
   ----------------------------------------------------------------------

BUNDL design notes
==================

Each note records one failure met while designing a block or closing the
loop, what caused it and how it was fixed. The runs named are the block
benches that were used while designing, which are not part of CI unless
stated.

1 Bias
------

1.1 PMOS headroom
   A standard ``pfet_01v8`` needs 1.2 to 1.44 V of source-gate voltage at
   10 µA, which leaves no headroom at 1.71 V. Every mirror, the OTA load and
   the follower use LVT devices.

1.2 Core current three times too high
   RS at L = 20 µm (4.9 kΩ) gave 30 µA a branch. It was lengthened to
   L = 38 µm for 10 µA.

1.3 Start-up overshoot
   The first injector (W 1, L 1) pushed ``ib_ring`` to 4.4 times its final
   value for about 30 ns at the fast corner. It was cut to W 0.42, L 4, which
   keeps the overshoot at 1.4 times or less.

1.4 Current creep in a trapezoidal run
   With trap integration the current in a 0 V series probe crept 2% over
   10 µs after the devices had settled, and a Gear run showed no creep.
   Start-up is measured from the load device's own current instead.

1.5 vmid 16 mV low
   The LVT PMOS switch of the divider was about 220 Ω stronger than its
   NMOS. It was replaced by a standard ``pfet_01v8`` sized against the NMOS.

1.6 Start-up pull-up in a model bin with negative Pclm
   At W 0.42 µm and L 20 µm the start-up pull-up ``xm5`` fell in the
   ``pfet_01v8`` bin for W 0.42 to 0.55 µm and L 8 to 20.2 µm
   (``pshort_model.41`` of the kit's continuous models), whose binned
   Pclm at ss is −0.00102. BSIM4 stops on that as a fatal check, which
   signoff's start-up file skips with ``ng_nomodcheck``, so every run
   simulated the device with it. The bins end at L 20.2 µm, and a
   narrower device at L 20 µm stays in the same bin, so ``xm5`` is now
   W 0.56 µm, in the bin above 0.55 µm (``pshort_model.33``), whose Pclm
   is a constant 0.0017. Its pull-up current with ``st`` held low rises
   from 0.79 to 0.96 µA at ``fast``, still below 1 µA.

   The check was run outside signoff on 422f358 with ``ngspice -b`` and a
   start-up file holding only ``set num_threads=1`` and ``set
   ngbehavior=hsa``, on the bias cell alone with the kit's combined
   library at tt, ss and ff, enabled after 1 µs and run for 20 µs. The
   old size stopped with "Fatal: Pclm = -0.00102272 is not positive" at
   ss, −40 °C and 125 °C, and the new size gave no fatal check at any
   point. Its currents matched the old size at tt and ff (``ib_ring``
   20.42 µA at tt), and ``st`` settled at 6 to 12 mV. The other five
   cells' schematics gave no fatal check at tt, ss, ff, sf and fs.

   The benches that hold the bias were run once each with ``signoff sim
   signoff/bundl.toml BENCH --corner CORNER``, on 422f358 and on an
   unchanged copy of 1bd3ef0, with the figures below.

   ========  ===========  ====================  ==========  ==========
   Bench     Corner       Figure                1bd3ef0     422f358
   ========  ===========  ====================  ==========  ==========
   startup   slow_cold    slowest_start_mhz     360.72      360.72
   pumps     slow         pump_mismatch_pct     0.36        0.36
   ring      tt           cover_margin_mhz      38.73       38.73
   ring      tt           overlap_pct           56.32       56.32
   model     slow         pm_deg                59.99       59.96
   model     slow         bw_mhz                1.646       1.650
   model     slow         relock_error_ps       64.81       64.82
   model     slow         cold_lock_us          9.518       9.518
   ========  ===========  ====================  ==========  ==========

   Every pump current matched to five digits. The model bench's ring
   frequencies moved by up to 0.08% in bands 5 to 7 only, with no common
   sign, and its Kvco by 0.2%, which is the size of a changed time step
   rather than of a changed bias current. The loop bench was not run.

2 Filter
--------

2.1 Hold switch gap
   A standard-VT transmission gate nearly stops conducting near 1.1 V at the
   slow process and −40 °C (78 kΩ). The hold switches use LVT devices.

2.2 Leakage of the precharge switch
   An LVT PMOS leaks 30 to 40 nA/µm at 125 °C with one terminal at VDD, and
   ``vmid`` floats to VDD while its divider is off. The precharge switch pairs
   a standard-VT PMOS with a wide LVT NMOS.

2.3 Transimpedance at 50 MHz too low
   A 16 µm ``cp`` switch cut the magnitude of the impedance at 50 MHz by
   11%, because its ``cp``-side capacitance sits behind its on-resistance.
   It was reduced to 8 µm.

3 Divider and output buffer
---------------------------

3.1 Reset release too slow
   A synchronizer of TSPC flops clocked two inverters late reached the clock
   gate about one ring period after its sampling edge at 3 GHz, so the first
   divided edge moved by two periods between release phases. The clock gate
   is now driven by a lightly loaded ``run`` signal timed into the ``ck``-high
   phase.

3.2 TSPC output dip
   A 9-transistor TSPC flop whose output stays high dips at every rising
   clock edge, and in the synchronizer that dip reached the reset gate. The
   synchronizer uses static clocked-inverter flops.

3.3 Skew inside the synchronizer flops
   Clocked by ``ckb`` and a re-inverted copy, the master's open window shrank
   to about 90 ps at 3 GHz, and ``rst`` never passed. The flops are clocked
   from ``ck`` and one lightly loaded inverter.

3.4 Weak reset direction
   The fast slave could not pull its node up against its keeper at the slow
   corner and 3.4 GHz, so the divider was released without retiming. Both
   synchronizer flops are now cleared by ``rst`` through NOR gates, which
   asserts at once and releases on the ring clock.

3.5 Slow divider outputs
   Outputs taken from the latch NOR gates had 250 ps edges. They are now
   buffered from the latch nodes by two inverters, for 73 to 90 ps edges.

3.6 Buffer duty cycle spread over corners
   A three-stage buffer gave −1.6%, −0.04% and −2.4% of duty shift at the
   typical, slow and fast corners. With four stages each output edge passes
   two PMOS and two NMOS transitions, and the shift is within ±0.15%.

4 Ring oscillator
-----------------

4.1 Frequency drift after enable
   The 0.8 pF of starving gates on the PMOS bias line recovered slowly from
   the start-up kick, and the frequency drifted by 13% over 20 ns. The bias
   branches were raised to three and five times the summed current, which
   leaves about 0.1% in the measurement window.

4.2 Gain too low for the control share
   The ring is lightly starved, so its frequency goes roughly as the current
   to the power 0.6, and the control device's drain sat on a 0.52 V PMOS
   diode and went into triode. The control device now feeds its own wide
   summing diode at about 0.74 V, followed by a mirror chain.

4.3 Output duty cycle of 47%
   The ring nodes cross away from mid-supply. The output inverters have a
   P/N ratio of 2.7 and a weak cross-coupled latch between ``ck`` and ``ckb``.
   A latch of twice the driver's strength locked up and stopped ``ck``, so it
   is 0.7 times.

4.4 Stopped state not unique
   The operating point found ``r1`` at 0.72 V drawing 1.1 mA, because the
   first stage's cross-couplers held the wrong state against the hold
   devices. The couplers now pass through the ``en`` series devices, and the
   stopped state is the same from either start at every corner.

4.5 Series enable devices at the ring nodes
   Placing the enable devices next to ``r1`` and ``r1b`` cut the frequency by
   25% through their drain capacitance, and they were moved back.

4.6 Ring too fast when hot
   At ``fast_hot`` band 7 never went below 824 MHz. The ring's starving
   current was two units of the beta multiplier, which rose by about 47%
   from −40 to 125 °C, while the ring itself has almost no temperature
   coefficient (band 3 at 0.9 V ran 956.8 MHz at ``fast`` and 953.3 MHz at
   ``fast_hot`` from an ideal 20 µA source, in ring runs while designing). The ring's mirror M13 now
   takes its gate from the pump reference, 0.4·VDD across high-po
   resistors, so ``ib_ring`` is 20.1 µA at tt, 16.0 µA at ``slow`` and
   25.3 µA at ``fast`` at the operating point of those runs. The ring's current now follows VDD, which makes the
   regulated ring supply of later work more worthwhile.

4.7 Band bank nodes settling for microseconds after enable
   Each run-in of the clean-clone run of 13dce59 at ``slow`` started from
   the settling run's end and still ran 350 ppm fast, and the loop pulled
   ``vctrl`` down by 1.5 mV in fifteen cycles. The detector is not the
   cause: an open-loop run of the whole core at ``slow`` with ``vctrl``
   forced to the preset's 0.9578 V gave 800.035 MHz from 20 to 60 ns with
   the pumps off and with the pumps on and the hold switch closed alike.
   The ring itself creeps: the same run carried on to 400 ns gave 800.30
   MHz from 40 to 80 ns and 800.79 MHz from 340 to 380 ns, and it was still
   rising, while ``ib_ring`` stayed within 0.01 mV. The bank nodes of the
   bands that are off float between a MIM capacitor and an open NMOS
   switch; the ring swings them by about ±0.9 V, and the switch's drain
   junction rectifies each swing that goes below ground, so their mean
   level, and with it the junction capacitance in series with the bank
   capacitor, settles over microseconds. Held at 0.6 V through 1 Mohm each
   (a probe in a copy of the netlist) they gave 801.94 MHz from 20 to 60 ns
   and 801.16 MHz from 340 to 380 ns, drifting the other way, so their
   resting level moves the frequency by about 0.1%. These were design-time
   runs, not benches of the project.
   The preset, measured from 20 to 60 ns after the ring starts, therefore
   missed the ring's settled frequency by some 0.1%, and every closed-loop
   run that started from it had a frequency step to pull in, slowly,
   through the filter's zero (5.7). The same creep would follow each
   standby exit, when the ring restarts, and the loop model, which has no
   part for it, would not see it in the relock figure. Each bank node now
   rests on a resistor to ground, RB, 0.35 by 27 µm of xhigh_po (about 200
   kohm at tt), which the closed switch shorts and which gives the open
   node a time constant of 4 to 15 ns. The same open-loop run with 200 kohm
   in the netlist held 797.755 to 797.759 MHz from 20 to 400 ns, and with
   500 kohm settled within 60 ns; the bank's off state now sits some 0.3%
   lower in frequency. With RB in the schematic, the ring bench at ``slow``
   gave 64.0 MHz of cover margin and 50.4% of overlap (65.0 and 48.7
   before), and the loop bench at ``slow`` a window slope of +0.72 ps a
   cycle (5.7).
   In the clean-clone run of 4960f12 the cover margin was 38.7 to 64.0 MHz
   and the overlap 49.1 to 63.0% over the five corners (37.1 to 65.0 MHz
   and 46.7 to 62.1% before).

4.8 Ring starved by a false operating point
   At ss, 1.89 V and −40 °C with high R and C, bands 0 and 1 started from
   the stopped ring at ``vctrl`` = 1.1 V ran near 10 MHz for a whole 120 ns
   run, and the ring bench ran out its time-out there. The ring has no
   second mode. The operating point put ``csrc``, the source of the
   control device MNCTL, at 221 V. The kit's model of ``xhigh_po`` has a
   voltage coefficient that makes the body of RCTL (0.69 by 3.5 µm) a
   negative resistance above about 32 V, and a loop of 2.8 mA through it
   satisfied the DC equations. The current came in from ground through
   MNLIM's forward drain junction and channel at ``clim`` (−1.2 V) and
   went out to ground as the substrate current that the model gives MNCTL
   at 220 V. In that
   state the summing diode MPQ carried almost nothing, ``vn`` and ``vp``
   starved the stage sources to 10 to 30 µA instead of 0.7 mA, and the
   ring nodes slewed at about 20 mV/ns. ``csrc`` stayed at 221 V through
   the transient, and a ``.nodeset`` of 0.3 V on it led back to the same
   point. Whether the operating point lands there depends on the path the
   solver takes, so a start at 0.945 V, another corner, or a starving sink
   20% wider or narrower found the physical point, while the cross-couplers
   at 0.5 and 0.7 of their width and the output latch removed did not.
   None of these changes bears on the cause.
   A diode DCLAMP (``diode_pd2nw_05v5``, 0.5 by 0.5 µm) from ``csrc`` to
   VDD now holds ``csrc`` within a diode drop above VDD, so RCTL never sees
   more than a few volts and the false point no longer exists. In normal
   operation ``csrc`` stays below ``vctrl`` and the diode is reverse
   biased. The failing start then ran at 1125.6 MHz, against 1127 MHz for
   a ring moved there from 1.3 V. The kit's diode model sets ``ikr`` = 0, so
   every run prints "IKR too small - model effect disabled" for DCLAMP,
   which is harmless.

   The ring bench's figures did not move, as the following table shows
   (ring bench, schematic, ``signoff sim`` of the ring bench before and
   after the diode).

   ==================  ========  ==========  ============  =========  =======================
   Corner              Netlist   band_cover  band_overlap  Lock band  Kvco at vmid, lock band
   ==================  ========  ==========  ============  =========  =======================
   tt                  before    38.73 MHz   56.31%        3          380.2 MHz/V
   tt                  after     38.73 MHz   56.32%        3          380.3 MHz/V
   slow_cold           before    62.65 MHz   49.08%        1          363.7 MHz/V
   slow_cold           after     62.65 MHz   49.10%        1          363.7 MHz/V
   ss, 1.89 V, −40 °C  before    none        none          none       none
   ss, 1.89 V, −40 °C  after     59.17 MHz   46.40%        2          393.9 MHz/V
   ==================  ========  ==========  ============  =========  =======================

   Before the diode the ring bench at ss, 1.89 V and −40 °C stopped at
   band 0 and 1.1 V (7.6).

   After the diode the five corners gave 38.73 to 64.22 MHz of cover and
   49.10 to 63.02% of overlap, and the lock point's gain was 367.97 MHz/V
   at tt (band 3 at 0.882 V).

5 Detector in the loop
----------------------

5.1 Replica amplifier destabilising the loop
   The first closed-loop runs on transistors oscillated with a growing
   amplitude, while the same loop with the behavioural detector settled. The
   replica amplifier compared the replica node with ``cp`` and later with
   ``vsense``, and both move with the loop. To follow them the replica node's
   4 pF is slewed by an imbalance of the replica currents, and the main UP
   source, which shares the replica's gate, copies that imbalance into the
   filter. This adds a fast path with its own delay to the loop. With the
   amplifier's input held at a fixed voltage the loop settled. The amplifier
   now senses ``fd``, which is the top plate of C1 through the closed hold
   switch and moves only with the integral of the error.

5.2 Phase ramp after the restart of the lock window
   The lock window restarts from every node voltage at the end of the
   settling run. At the slow corner the phase error then ramped from 33 ps to
   −158 ps over 15 reference cycles and came back, and the ring ran 0.12%
   fast just after the restart, so the time interval error of that window
   read 128 ps peak-to-peak. The node voltages were exact. The cause is the
   step: the settling run takes 50 steps a ring cycle and the window 200, and
   trapezoidal integration slows an oscillator by (ωh)²/12, 0.13% at 50
   steps against 0.008% at 200. The loop bench now measures the open-loop
   frequency at both steps from the preset and moves the filter's nodes,
   with the detector's nodes that sit at the filter voltage, by −Δf/Kvco
   when the transistor run restarts from its run-in at 50 steps into its
   window at 200. Each run prints the phase slope over the window's first
   three cycles.

5.3 Replica trim loop ringing
   The phase error at the typical corner sat flat at about 280, 120 and
   60 ps and stepped every 0.45 µs, with the ``vctrl`` ripple beating at the
   same period. The detector's replica trim loop had three poles near 1.5,
   4.7 and 6 MHz and about 11° of margin, so UP and DN were matched only
   between its steps. ``CX`` on the replica node was raised from 4.1 pF to
   40 pF of stacked MIM, which makes that pole dominant.

5.4 Frequency step and pump kick at the start of the settling run
   A preset accepted within 0.3% and a release of the divider and pumps up
   to 1.5 ns before the first reference edge, while ``div_i`` and ``div_q``
   were both high, gave the phase-step run a frequency step and a DN-only
   kick, about 10 ns of integrated phase error against 4 ns for the step.
   The preset is now trimmed to 0.01% at the settling run's own step. The
   divider, the pumps and the hold switch are released together on a
   reference edge while ``div_i`` and ``div_q`` are both high from reset,
   so UP and DN start together as they do in lock, and the reference's
   next edge carries the 1 ns step.

5.5 Systematic offset at slow_cold and 1.3 V
   The detector-pump bench gave +205 ps at ``slow_cold`` and 1.3 V with no
   mismatch in its runs at the five corners while designing, inside the specification's 300 ps but over the 60 ps budgeted
   for systematic error. The DN path's transmission gates drop about 0.42 V
   at ss, −40 °C and 1.71 V, and when ``div_q`` ends the pulse the node
   between the switches recharges from ``cp`` (about −4 fC a cycle). The
   DC currents match within 0.1%. Standard-VT PMOS in the eight switches
   brought it to +35 ps but made 1.3 V worse at tt, ``slow`` and
   ``fast_hot`` (down to −109 ps), so that change was not kept.

5.6 Hold race of Q3
   Q1 and Q2 change on the same reference edge and Q2 clocks Q3, so Q3
   takes the Q1 of the previous edge. Below 25% of frequency error both
   values agree, so the FD's sign is right wherever the band search leaves
   the loop. The detector's circuit is unchanged. The model's FD no longer
   follows it since 5.15. Since 5.22 Q3 is on the reference clock, which
   removes the race.

5.7 Lock window still moving after its run-in
   The window's phase slope over its first three cycles was −2.1 to
   −12.7 ps a cycle over the corners in the clean-clone CI run of
   2026-12-20, against the 1 ps a cycle that shows a restart free of a
   frequency step. Its run-in started with no phase error and lasted five
   reference cycles, and the loop was still on its way to its static phase
   when the window began. That static phase is far from zero: the PD
   balances the falling edges of the reference and ``div_i`` (UP is
   ``ref`` and ``div_q``, DN is ``div_i`` and ``div_q``, both starting on
   ``div_q``), and ``div_i`` is high for 9.75 to 9.91 ns of its 20 ns in
   the lock windows of the clean-clone run of 0b0d7dd, whose slopes were
   the same, so in lock the rising edges should stand apart by about the
   92 to 247 ps of that difference. The closing of the filter's hold switch
   at the release puts a further kick on C2 and C3. Each run-in now starts
   with the reference that far from ``div_i``, the difference read from
   ``div_i``'s high time in the accepted open-loop preset run, and lasts 15
   cycles. In the loop bench at ``slow`` while designing it started at
   −177 ps and ended at −131 ps, the window moved by −0.84 ps a cycle over
   its first three cycles and sat at −143 ps, and the bench took 24.8 CPU
   minutes. The clean-clone run of eb00535 shows that the difference
   predicts the static phase well only there: the window's slope was
   −0.58 ps a cycle at ``slow`` and +3.5 to +4.7 ps a cycle at the other
   corners, whose run-ins moved by 4 to 205 ps (from −267 to −62 ps at
   ``slow_cold``) and were still moving. What else sets the static phase
   was not found then. Closing the hold switch from the start of a
   run-in, as the settling run now does (5.9), moved the divider's first
   edge, which is retimed on the ring clock, by a whole ring period at
   ``slow``, so each run-in keeps the preset's conditions up to the
   release.
   The settling runs of that same run ended at −38 to +21 ps at every
   corner, far from the −110 to −267 ps at which each run-in started:
   the high-time difference was the wrong guess, and the settling run,
   2 µs long with the transistor detector and filter, had found the
   loop's state. Each run-in now starts from that run's end: the filter's
   nodes and the replica node ``x`` at their final voltages, and the
   reference as far from ``div_i`` as the settling run's last phase
   error. In the loop bench at ``slow_cold`` while designing (on the
   detector of the clean-clone run of eb00535) the settling run ended at
   +20.9 ps, its run-in moved from +0.6 to −44.5 ps, and the window's
   slope over its first three cycles was −0.44 ps a cycle, against +4.2
   before; its deterministic jitter fell from 9.6 to 2.0 ps. The loop
   with the transistor ring and divider still sits some 70 ps from the
   fitted loop's phase there. Each run-in checks that its first reference
   edge comes where it was set, to within half a ring period, since a
   divider edge retimed a ring period away would start it 1.25 ns off.
   The clean-clone run of 13dce59 ran it at the five corners: the window's
   slope was +3.5, −4.85, +2.84, −0.40 and +1.78 ps a cycle at tt,
   ``slow``, ``fast``, ``slow_cold`` and ``fast_hot``, against +4.7, −0.58,
   +4.0, +4.3 and +3.5 with a run-in from the high-time difference. At
   ``slow`` its run-in ran from −0.2 to −99.5 ps at about −7 ps a cycle
   and the window went on to −142 ps. The cause is the ring's band bank,
   which settles over microseconds after the ring starts and runs it some
   0.1% faster than the preset measured (4.7), so no start taken from the
   preset is free of a frequency step. With the bank's nodes resting on
   their resistors (4.7) the loop bench at ``slow`` while designing ran its
   run-in from +7.3 to +30.2 ps, and the window from +22.8 to +28.6 ps
   with a slope of +0.72 ps a cycle over its first three cycles; its
   deterministic jitter was 1.1 ps.
   The clean-clone run of 4960f12 gave +3.27, +0.72, +2.50, +1.45 and +2.91
   ps a cycle at tt, ``slow``, ``fast``, ``slow_cold`` and ``fast_hot``. At
   tt, ``fast`` and ``fast_hot`` each run-in started 25 to 44 ps from
   where it was set, swung by a further 33 to 43 ps in its first four
   cycles, and was coming back at 3 to 5 ps a cycle when the window began.
   That swing starts at the release, where the filter's hold switch closes
   on C2 and C3 and the pumps start; the settling run closes the switch
   from its start, and each run-in cannot yet, since the preset that times
   the divider's first edge runs with the switch open (closing it earlier
   moved that edge by a ring period at ``slow``). The next step is to run
   the preset and each run-in alike with the switch closed from the start.
   The slope stays open in ``signoff/pending`` after these four starts,
   with the figures of that run.

   The preset still holds the filter (hold switch open). With the switch
   closed and the pumps off, the hold buffer's offset (about 0.18 mV) drives
   C3 through R2, and ``vctrl`` rose by 0.62 mV in the 62.5 ns of a preset
   run (about 290 ppm of ring frequency). A settling run fitted to such a
   preset ended 0.5 mV low, its run-in started 380 ppm slow and ran to
   +48 ps, and the window after it sloped at +5.1 ps a cycle (runs
   ``dev_tt1``, ``w_a``).

   Each run-in now closes the hold switch from its start, as the settling
   run does, so the release is an edge of ``pump_en`` alone. At tt the
   run-in then started 3.6 ps from where it was set (28.6 ps before, from
   the switch's channel charge) and its phase rose from −5.9 to +10.7 ps
   over ten cycles, against a swing to −72.8 ps and back to −17.4 ps in
   fifteen before. The divider's first edge can differ from the preset's,
   whose switch is open, only through the ring's phase at the release,
   which moved by well under a picosecond here, and each run-in still
   checks its first edge.

   What still moved the loop is the pump release itself: ``vctrl`` fell by
   0.39 mV between the release and the next reference edge in the settling
   run, and by 0.50 mV in the run-in, and the ring ran 100 to 200 ppm slow
   for the first three cycles. The settling run now reads each node of its
   slow state (the filter and the replica node) 2 ns before the first
   ``div_i`` edge of the preset and prints the step since its start, and
   each run-in starts from the settled voltages less those steps. With the
   step taken out at tt (0.39 mV on every node, run ``k1``) the run-in's
   phase read −10.4, −10.5, −9.7, −7.3, −6.4, −6.8, −7.0 and −6.6 ps over
   its eight cycles and the ring ran 13 to 63 ppm slow.

   The run-in now lasts 5 reference cycles (15 before). The window's phase
   slope over its first three cycles at tt was:

   ==========================================  ==========  ==============
   Run-in                                      Slope       Run
   ==========================================  ==========  ==============
   15 cycles, switch closing at the release    +3.27 ps    ``tt0``
   15 cycles, switch closed, no compensation   +0.97 ps    ``w_e``
   8 cycles, switch closed, no compensation    +2.08 ps    ``ab_after``
   8 cycles, switch closed, compensated        +1.48 ps    ``k1``
   5 cycles, switch closed, compensated        +1.44 ps    ``k2``
   ==========================================  ==========  ==============

   Runs ``w_e``, ``k1`` and ``k2`` are the run-in and window alone from the
   preset and settling run of ``e1`` and ``ab_after``. The slope that is
   left comes from the restart: in each of these windows ``vctrl`` sits
   0.1 mV below the 0.88840 V at which the ring runs at 800 MHz at 200
   steps, and the ring runs 50 to 60 ppm slow. The closed loop at 50 steps
   holds the ring that much slower than the open-loop restart at the same
   ``vctrl``, which the step shift does not see.

   Tried and not kept: the window restarted with the filter's nodes and the
   replica node put back to the settling run's end and the reference placed
   at the settled phase, after a run-in of 4 cycles (runs ``w_b``,
   ``w_c``). ``vctrl`` fell by 0.2 mV after the restart and the slope was
   +3.9 and +4.0 ps a cycle.

5.8 Loop bench time
   The first loop bench settled the whole transistor core over 2 µs at 50
   steps a ring cycle. In a run of that form at tt while designing, 1.2 µs
   of it took 25 CPU minutes,
   and the loop settles to within 5% only after about 1.06 µs, so the
   whole form cannot fit 30 minutes a corner. The bench now takes the
   specification's two-run form. The settling run has the ring and divider
   as one behavioural phase fitted at the corner, around the transistor
   bias, detector and filter, and took 2.9 CPU minutes for 2 µs at tt in
   the next run while designing. Over the first 1.13 µs of the 1 ns step it
   stayed within 32 ps of that 1.2 µs transistor run, and its peak was
   within 1%.

5.9 Model settles faster than the settling run
   In the clean-clone CI run of 2026-12-20 at commit 9b3d6bd the loop model
   settled within 5% of the 1 ns step in 0.74 to 0.93 µs, while the
   settling run took 0.98 to 1.49 µs, so ``agree_settle`` missed by 34, 38
   and 42% at ``slow``, ``fast`` and ``slow_cold``. The peaks agreed within
   7.8 to 13.1%. At ``fast`` the settling run overshoots to +298 ps and then
   undershoots to −114 ps with a period near 1.3 µs, and the model shows one
   overshoot of about +140 ps with a slow tail, so the transistor loop is
   less damped than the model's. The cause is not found yet. Two checks
   were run on that corner's own decks and parameters after the CI run:

   - The settling deck rerun with the replica capacitor a thousand times
     larger, which freezes the replica trim loop for the 2 µs, overshot
     more (+360 ps) and settled later. The replica loop damps the loop
     rather than causing the ringing, and a model that holds UP equal to DN
     at every voltage at once is the limit of a fast replica loop.
   - The model with its PD currents scaled by 0.9, 0.8 and 0.7, since the
     detector-pump bench's charge slope near zero offset is about 18 µA
     against 20.1 µA of DC current at tt, peaked at 1.12, 1.13 and 1.13
     against 1.11. The pump gain does not explain the difference.
   - The linear loop equations with the same parameters and half a
     reference period of delay, stepped by an inverse FFT, peak at 1.14 at
     ``fast`` and 1.13 at tt with no undershoot, close to the model. The
     model therefore follows its equations, and the settling run is the
     one that departs from them. In those equations neither the pump gain
     nor the delay alone makes the undershoot that the settling run shows,
     while R1 halved makes 30 ps of it.
   - The settling deck at ``fast`` with the behavioural detector of
     ``spice/behav_blocks.spice`` (25.3 µA and 101 µA pumps) in place of the
     transistor detector peaked at +110 ps with no undershoot, as the model
     does. The difference therefore lies in the transistor detector, and
     not in its replica loop alone.
   - The same deck at ``fast`` with the filter's node voltages saved, read
     2 ns before every reference edge, gives each cycle's net charge into
     the filter. It departs from Icp times the phase error by about 0.4 to
     1.2 fC for every mV by which the OTA-held node ``hold`` stands off
     ``vctrl``, and ``hold`` lags ``vctrl`` by up to 13 mV during the step
     (ratios of 0.79 at +11 mV and 2.1 at −7 mV). The pump sources' drains
     sit at ``hold`` between pulses and jump to ``cp`` at every pulse, so
     the charge they share follows the OTA's tracking error, which adds a
     slow path of its own to the loop. The likely mend is to steer the off
     branches to a node that tracks ``cp`` (or at least ``fd``) closely
     while the pumps run, and to make the model carry what remains.

   That was the first recorded attempt at ``agree_settle``: the model from
   the block benches at each corner, started from the settling run's
   measured state.

   The second attempt mended the detector. The buffer that drives
   ``hold`` was slower than the loop (5.10), and the replica node lagged
   the filter (5.11). The settling decks of the clean-clone CI run of
   0b0d7dd, rerun while designing at the five corners with the mended
   detector and at reltol 1e-4 (7.5), came within 0.4 to 2.5% of that
   run's model responses on the peak and 8.3 to 19.7% on the settling
   time; the old detector in the same decks missed by 40.5 and 34.8% at
   ``slow`` and ``slow_cold``.

   The third attempt found what was left. In the tt deck with the mended
   detector each cycle's net charge into the filter fits 19.56 µA times
   the phase error plus 0.45 fC, within 0.1 fC through the tail, and the
   R1 and R2 read from the filter's node voltages are within 1% of the
   model's, so the loop's parts agree. The rest was the channel charge of
   the filter's hold switch, which closed at the release and put a kick
   on C2 and C3 that the model has no part for. The same decks with
   that switch closed from their start agreed within 0.2 to 0.7% on the
   peak and 0.5 to 8.0% on the settling time at the five corners. The
   settling run now closes the hold switch from its start; the detector
   holds ``cp`` and ``fd`` at ``vsense`` until the pumps are released on
   the reference edge, so the transistors and the model start from the
   same state and the step is the only stimulus. With the replica
   amplifier of 5.13 as well, the clean-clone run of eb00535 gives
   ``agree_peak`` within 0.15 to 0.60% and ``agree_settle`` within 1.3 to
   7.8% at the five corners, and ``static_phase`` 96 ps at worst; with the
   folded-cascode hold buffer (5.14) and the bank's resistors (4.7), the
   clean-clone run of 4960f12 gives 0.05 to 0.57%, 0.97 to 5.55% and
   99.7 ps.

5.10 Hold buffer slower than the loop
   The buffer that holds the steering node ``hold`` at ``vsense`` had a
   2 µA tail and a 3 pF Miller capacitor, and followed ``vsense`` with a
   closed-loop bandwidth of 0.4 to 1.8 MHz over the five corners and
   0.5 to 1.3 V (its follower response in .ac at each corner while
   designing), at or below the loop's 1.5 to 2.2 MHz. Every cycle with
   unequal UP and DN pulses moves ``hold`` by Icp times the error over its
   2 pF, and the pump sources' drains jump from ``hold`` to ``cp`` at each
   pulse, so the buffer's lag reached the filter as charge and added a slow
   path to the loop (5.9). In the settling deck at ``fast`` (reltol 1e-3)
   an ideal follower in place of the buffer settled in 1.12 µs instead of
   1.49 µs.
   The tail is now eight units (about 8 µA), the output sink sixteen, so
   MB5 keeps MB4's current density, and the Miller capacitor 1.2 pF: the
   bandwidth is 23 to 42 MHz with at most 1.5 dB of peaking wherever the
   stage has headroom (5.12). The detector-pump bench prints both, as the
   project's rows ``hold_bandwidth`` and ``hold_peaking``.

5.11 Replica node lagging the filter
   With ``CX`` from ``x`` to ground, the replica loop, whose unity gain is
   near 0.35 MHz (5.3), had to move ``x`` after ``fd`` whenever the filter
   moved, and its error moved ``vbp`` and with it every UP source: the
   path of 5.1 had come back through the 40 pF of 5.3. In the
   ``slow_cold`` settling deck the phase sat near +120 ps from about 0.85
   to 1.15 µs after the step and then fell to zero within 0.1 µs.
   ``CX`` and ``CXS`` now return to ``fd``, so ``x`` follows the filter
   through them at once and the loop trims only the mismatch. In the
   detector-pump bench ``fd`` is a source, so the replica loop's margin
   is unchanged (73.1° at tt in that bench while designing).

5.12 Hold buffer headroom at the top of the control window
   At ``slow_cold`` with ``vsense`` at 1.3 V the buffer's native input
   pair is left 33 to 38 mV between drain and source against about 75 mV
   of saturation voltage: its threshold is 0.28 V at −40 °C, and the PMOS
   mirror takes 0.67 V of the 1.71 V supply. There the follower's gain is
   −1.5 dB at 1 kHz, its bandwidth 1.4 MHz and its offset −5.3 mV; before
   5.10 they were −0.5 dB, 0.43 MHz and −1.0 mV. Wider and narrower input
   pairs, wider and shorter loads and a larger output stage (follower .ac
   at the five corners while designing) left the bandwidth there under
   13 MHz, or the gain under −3 dB at every frequency, and those that
   came nearest raised the peaking to 3 to 6 dB elsewhere; 0.5 µm loads
   gave 17 MHz there but up to 38 mV of offset at ``fast_hot``.
   A PMOS pair cannot reach 1.3 V at all, and an LVT NMOS pair leaves its
   tail no room at 0.5 V. The stage needs a load that does not stand a
   diode's gate voltage above the pair, such as a folded cascode, whose
   input drains sit a saturation voltage below the supply. The row
   ``hold_bandwidth`` showed it (at ``slow_cold`` and 1.3 V, 1.4 MHz
   pumping and 0.13 MHz in standby in the detector-pump bench while
   designing). The same run gave +232 ps of offset at 1.3 V there,
   against the +205 ps of 5.5. The first stage is now a folded cascode
   (5.14).

5.13 Replica loop oscillating in standby
   With ``CX`` returned to ``fd`` (5.11), the block measurements of the
   loop bench at ``slow_cold`` in the clean-clone run of d2c8de5 ran their
   standby leakage runs six minutes each instead of a quarter of a minute,
   and a rerun of that deck showed ``fd`` and ``x`` swinging by 390 mV
   and ``cp`` by 10 mV. In standby the filter's hold switches are open, so
   ``fd`` is held only through a 1 µm transmission gate to ``hold``, and
   the replica amplifier then compared ``x`` with ``vsense`` instead of
   ``fd``: the gate's resistance stood in series with the 40 pF and took
   the dominant pole away. Transmission gates eight and sixteen times as
   wide only slowed the growth. The amplifier now senses ``fd`` in both
   modes, directly, so it sees only the charge on ``CX`` whatever holds
   ``fd``; the same deck is then quiet, and the four switches that chose
   between ``fd`` and ``vsense`` are gone. The detector-pump bench now
   measures the replica loop and the hold buffer in standby as well, with
   ``cp`` and ``fd`` left to the detector.

5.14 Hold buffer latched low in standby
   The folded-cascode buffer of 5.12 puts the native pair's drains on PMOS
   sources (MF1, MF2) held 0.19 to 0.31 V below ``vdd`` by RC's drop over
   the cascodes' bias diode, and its PMOS cascodes fold the signal down to
   an NMOS mirror, whose output drives an NMOS output stage. At
   ``slow_cold`` and 1.3 V the pair keeps 0.47 V across it. Its first
   sizing pulled ``hold`` up with a PMOS source of four ``ib_ota`` mirror
   units (16 µA at tt): in the follower .ac at the five corners while
   designing it reached 16.6 to 44.8 MHz with at most 1.2 dB of peaking,
   but at tt, 0.5 V, in standby, ngspice's operating point put ``hold`` at
   2.5 V, and the transient operating point, with the supplies ramped, at
   0.13 V.
   The second is a real state. In standby both of the FD pump's idle
   currents reach ``hold``, the source through the ``fdact`` switch and the
   sink through the ``fdidle`` switch. With ``hold`` low, ``fd`` follows it
   through the standby switch, the replica amplifier, which senses ``fd``,
   raises ``vbp`` and cuts the FD source to 49 µA against a sink of 64.5
   µA, and the 16 µA pull-up cannot carry the difference: a latch through
   the replica loop. The old stage, whose PMOS output was driven, came out
   at ``vsense`` in the same transient operating point at tt.
   MB6 now copies the FD pump's sink bias (``ib_pump`` through MQ5, an
   eighth of MFN, and MQ6) twelve times over: 98 to 123 µA at tt,
   ``slow_cold`` and ``fast_hot``, about 1.45 times the FD sink of 68 to 85
   µA there, so the buffer pulls ``hold`` up even with the FD source cut
   off. The Miller capacitor first had a 1.4-square resistor in series; in
   the detector-pump bench at ``slow_cold`` with 20 mismatch samples, two
   samples failed because that resistor's body expression overflowed during
   gmin stepping of a standby operating point, so the capacitor, 18 by 18
   µm (about 0.65 pF), now goes straight to ``hold``. The tail went to
   twelve units to keep the bandwidth, the mirror MN1, MN2 to 4 by 2 µm for
   matching, and RC to 17 squares for the larger fold current. The follower
   .ac at the five corners, 0.5, 0.9 and 1.3 V, pumping and standby, on the
   netlist from the schematic, gave 28.3 to 58.6 MHz with at most 0.67 dB
   of peaking and offsets within 0 to 0.3 mV; the operating points of those
   runs, and the transient operating points in standby at the five corners,
   are at ``vsense``; standby transients with ``hold``, ``cp``, ``fd`` and
   ``x`` started at 0.1 V (five corners) and at 1.7 V (tt, ``slow_cold``,
   ``fast_hot``) were within 5.1 mV of ``vsense`` after 1 µs and within 0.4
   mV after 5 µs; mismatch operating points at tt with 13 seeds converged
   with offsets of −7.3 to +9.6 mV, as the old buffer's were at
   ``slow_cold`` (−16.2 to +8.6 mV with six seeds). The buffer draws about
   0.13 mA more at tt than before. All of these are design-time decks, not
   benches of the project; the clean-clone run of 4960f12 gave 28.3 to 55.6
   MHz and at most 0.67 dB in the detector-pump bench.

5.15 Long pull-in of the frequency detector
   With the typical parameters and the reference a few hundred ppm off
   50 MHz, the logic bench's cold start around the model ended the search
   on band 3 and then ran out of its 256-cycle acquisition timer. The
   model with its frequency detector (FD) switched off locked there in 64
   to 91 cycles: the FD made the pull-in long instead of short.

   The FD pumped for every reference cycle in which Q2 was low, and Q2
   stays low until the phase comes back into the PD's window. Each cycle
   moves the ring by about 1.2% at tt (80 µA for 20 ns onto 60 pF). A
   constant push makes the phase turn round outside the window and come
   back to the edge it left with the frequency error reversed, and at
   least as large as before. It never removes the error, and a phase that
   starts deep outside the window comes back with more. In the model at
   tt and +100 ppm the sign of every slip was right, yet the longest lasted
   17 to 20 cycles and swung the ring between 45.7 and 57.7 MHz
   (divided), C1 between 0.52 and 1.18 V, and the loop never locked.

   The sign was also wrong at times. Q3 took Q1 when Q2 rose, so it held
   the side by which the phase had last come back, and a slip that left
   by the other side pumped the wrong way for its whole length. At the
   start of the acquisition Q3 still held a sign from the search, taken
   on another band: at ``slow`` a trial on band 0 (10.4% fast) was
   followed by band 1 (4.3% slow), the phase left the window at the band
   change, and the FD pumped down. In the sweep below, 137 of 2565 slips
   of the model over ±0.1% had the wrong sign, 62 of 319 in the reset
   points at ``slow_cold``. The transistor detector did the same: with
   the divided clocks 4% slow it pumped down for the 12 cycles of its
   first slip (−19.3 pC) and up only in the next.

   The FD now pumps for the first four cycles of a slip only, with the
   sign of the side the phase left the window by. Q3 is a kit flip-flop
   with enable (``edfxtp_1``) on the reference clock that takes the
   inverse of Q1 at every edge while Q2 is high, so at the edge that
   leaves the window it holds the last in-window sample: high (up) if the
   phase left by the early side, where the ring is slow. A four-stage
   register shifts in Q2 AND the pump enable of the edge before, and the
   pump runs while Q2 is low and a one is still in the register. A slip
   that began before the pumps had been on for a whole cycle gets no FD
   cycle, because its sign may come from the band that the search left.
   Four cycles move the ring by 2.8% at ``slow`` (0.7% a cycle) to 7.6%
   at ``fast``, against the 1 to 6% by which a search ends off, so one or
   two slips take the error out, and near lock the pump still stops when
   the phase comes back. The architecture's description of the FD (its
   section 2.1) still has the pump running in every cycle that Q2 is low
   and Q3 taken on the rising edge of Q2. The detector and the model
   follow this note, and the behavioural detector of ``make behav``
   (``spice/behav_blocks.spice``) still has the old FD.

   Bounding the FD left one slow case. A phase outside the window with a
   small frequency error is held there by the PD, whose out-of-window
   charge pushes the proportional path against the error while the
   integral creeps, for about R1·C1 (48 reference cycles). In the model
   at tt this held the phase at 12 to 13 ns for up to 73 cycles (a
   pull-in of 137 cycles in one of 200 random starts). A three-bit count
   of the edges spent in the quadrant next to the side the phase left by
   (Q1 the inverse of Q3, with Q2 low, past the exit cycle and with the
   pumps on) gives one more FD cycle of Q3's sign on every eighth such
   edge. Every FD cycle therefore has the sign of the side the phase left
   by, and the pump current stays 80 µA, four times the PD's.

   Candidates tried on a copy of the model, each over 48 reference
   frequencies within ±0.1% at each corner's parameters (240 cold
   starts), 30 reset points through the search at three frequencies (450
   starts), and 48 frequencies on each of the end-band and 5%-off sets,
   are in the table below, with the pull-in in reference cycles
   for the 48 frequencies and 90 reset points of each corner's
   parameters. Pull-in is counted from the pump enable to
   lock. Lock needs 64 cycles of Q2 high and a 64-cycle count in range,
   so a loop whose first count window misses locks at 128 cycles at the
   earliest.

   ===========  ========================  ========================
   Parameters   Landed FD, locked, worst  New FD, locked, worst
   ===========  ========================  ========================
   tt           127 of 138, 235           138 of 138, 99
   slow         136 of 138, 252           138 of 138, 97
   fast         136 of 138, 228           138 of 138, 92
   slow_cold    138 of 138, 194           138 of 138, 99
   fast_hot     127 of 138, 196           138 of 138, 94
   ===========  ========================  ========================

   The new FD is the one now drawn in the detector. In 300 further starts a corner with the reference, the reset cycle and
   its time within the cycle drawn at random (seed 20260116), it locked
   all 1500 within 104 cycles, where the landed FD locked 1442 and took up
   to 251, and all 900 on the end-band and 5%-off sets within 208.

   The end-band and 5%-off sets lock within the timer with the new FD
   (worst 181 cycles on ``end0_inside``, whose band runs 16% slow at
   ``vmid``). Pumping only while the reference is high halves the step but
   still turns the error round, and one cycle a slip cannot pull
   ``end0_inside`` in. The 25 cases of the logic bench pass with the new
   model.

   In a transistor deck of the detector alone at tt (the divided clocks
   at an offset frequency through 300 Ω, ``cp``, ``fd`` and ``vsense``
   held at 0.9 V), each slip with the clocks 4% fast gave four cycles of
   −1.61 pC (−80.5 µA), and 4% slow four cycles of +1.61 pC (+80.3 µA),
   and at most 0.9 fC in any other cycle. At 1.5% fast the four cycles were
   followed by one cycle of the same sign 8 and 16 edges later, while the
   phase stayed next to the side it left by. In lock no cycle moved more
   than 0.1 fC. The old detector in the same deck pumped down for the 12
   cycles of each slip at 4% fast, and at 4% slow down for the 12 cycles
   of its first slip. The pumping cycles of the old and new detector agree
   within 0.1% at 0.5, 0.9 and 1.3 V (up 79.1, 80.3 and 80.9 µA, down 80.1,
   80.5 and 80.5 µA). The FD's delay from the reference edge to q2 rose
   from 0.33 to 0.51 ns, the clock buffer that now drives its twelve
   flip-flops.

   The detector-pump bench at tt (``signoff sim``, no mismatch samples)
   gives a static phase of −13.8, −0.3 and −26.2 ps at 0.5, 0.9 and
   1.3 V, 73.06° of replica loop margin, 39.26 MHz of hold buffer
   bandwidth and 0.084 dB of peaking. Its deck run on the old detector
   gave −13.6, +1.0 and −27.3 ps and the same loop and buffer figures to
   four digits.

   The model bench measures the FD pump with a fixed sequence whose signs
   followed the old Q3. With the new detector it reads down in its up
   window and up in its down window at every voltage and stops. A
   sequence whose last in-window edges have ``div_i`` low before the up
   window and high before the down window gives the same currents from
   the old and new detector, fd_dn within 0.02% and fd_up within 0.3% at
   0.5 and 0.9 V. At 1.3 V the old detector read 79.8 µA in that window
   against 80.9 µA in its steady pumping cycles, and the new one 80.9 µA.

   The drawn FD was taken back out of the detector's schematic before
   it landed. Its twelve kit flip-flops and their clock buffer made the
   detector-pump deck about 2.7 times as long (9.5 against 3.5 minutes at
   tt beside other runs) and the loop bench about 1.6 times (7.10), and a
   clean-clone CI run of it passed the benches' time-outs, with the whole
   run heading past CI's 120 minutes. The same function drawn in clocked
   CMOS (5.18) was taken out as well. The sequence that gives the same
   currents from both detectors raced on the old one at ``fast`` (7.13).

5.16 Trapezoidal step at the restart
   At 50 steps a cycle the ring's periods alternate between about 1247 and
   1253 ps, while at 200 steps they agree within 0.03 ps. The restart shift
   compared a run at 200 steps with one at 50, each from the stopped ring,
   by a least-squares fit over 16 periods from 20 ns, and read 990 ppm at
   tt (run ``tt0``). It now comes from two open-loop runs restarted from
   every node at the end of the accepted preset run, with the filter held
   as in the preset, at 50 and 200 steps a cycle. Each is timed over an
   even span of periods from 2.5 ns after the restart (16 at 50 steps, 8 at
   200), which cancels the alternation; the first two periods after a
   restart stand apart from the rest and are left out. At tt this gave
   976.8 ppm. The windows of seven runs at tt (``tt0``, ``dev_tt1``,
   ``w_a`` to ``w_e``) lie on one line of 382 MHz/V that crosses 800 MHz at
   0.88840 V (0.5 kHz rms about it), and the restarted 200-step run at the
   preset's 0.89049 V gives 800.798 MHz, which puts that crossing at
   0.88839 V.

5.17 Pull-in through the FD, transistors against the model
   The cold-start and relock rows rely on the model's FD path. A
   design-time run compared it with the transistor bias, detector and
   filter around the fitted ring of the settling run, at tt, started 5%
   below 800 MHz (the filter's nodes at 0.7736 V, where the fitted curve
   gives 760 MHz) and run for 400 reference cycles, against the model
   started from the same frequency (0.7679 V on its own ring curve) with
   the same measured blocks. Lock was taken as the first reference edge
   from which the phase stays within 250 ps and ``q2`` high for 64
   cycles. The following table gives
   the figures of that run (a copy of the project with the drawn FD of
   5.15 in the detector and the model, 48.8 CPU minutes for the
   transistor run).

   =====================================  ============  =========
   Figure                                 Transistors   Model
   =====================================  ============  =========
   Cycles with ``q2`` low                 10            7
   Cycles with the FD pumping, all up     5             4
   First and last FD cycle                7 and 16      7 and 10
   Lock, reference cycles from release    127           76
   =====================================  ============  =========

   The FD acts with the same sign and nearly the same count, and its
   first cycle comes on the same edge, but the transistors take a fifth
   FD cycle nine edges after the first four (a dwell cycle of 5.15) and
   lock 51 cycles (1.02 µs) later.

   The pull-in bench (``make pullin``, method in 7.15) runs the same form
   from 1.5% below and 1.5% above 800 MHz for 300 reference cycles, each
   side started with every filter node at the voltage for its frequency
   and the first ``div_i`` edge 8 ns off its reference edge, late for the
   slow ring and early for the fast one. At 1.5% the FD acts only from a
   start outside the PD's window: in the model with this run's
   parameters every start within 5 ns gave no FD cycle, because the PD
   turns the phase round before it leaves the window, and every start
   from 6 ns outward slipped. Lock is the first cycle from which the
   phase stays within 250 ps and ``q2`` high for 64 cycles, and the
   ``q2`` figure is the first cycle of the first 64-cycle run of ``q2``
   high, the lock detector's own condition. Every figure is sampled at
   the falling reference edge, where the logic samples ``q2``.

   The table below gives the runs at tt on three detectors: the one that
   pumps in every cycle of a slip (run ``run3``), the drawn FD of 5.15
   with kit flip-flops (``run_newfd2``), and the clocked-CMOS FD of 5.18
   (``make pullin`` on a fresh clone of b905d00). The first two ran with
   the same bench while designing, and the model's figures came out the
   same in all three.

   ===========================  =============  =============  =============  =====
   Figure, below / above        Old FD         Kit-cell FD    FD of 5.18     Model
   ===========================  =============  =============  =============  =====
   Slips                        6 / 4          2 / 1          2 / 1          2 / 1
   FD cycles                    56 / 39        10 / 4         10 / 4         9 / 4
   ``q2`` high from cycle       81 / 59        41 / 7         42 / 7         32 / 8
   Lock, cycles                 214 / 100      156 / 146      156 / 146      112 / 150
   ===========================  =============  =============  =============  =====

   The old FD pumped for every cycle of each slip, and by the time the
   phase came back the error had turned round: in the third slip below,
   12 cycles up took the ring from about 4% slow to 9% fast, and the 20
   cycles down of the next to about 15% slow. Its first slip also had the
   sign that Q3 took when ``q2`` last rose. Counted as the logic counts,
   with 64 cycles of ``q2`` high, it needed 123 to 145 cycles against the
   model's 72 to 96, past the 128 that the pull-in row allows. With the
   new FD the circuit follows the model: above 800 MHz to a cycle, and
   below with the same two slips and the same four cycles down, then up,
   on the same edges, but a second slip that lasted longer and took a
   second dwell cycle, so ``q2`` stayed high 9 cycles later on the
   kit-cell FD and 10 on the FD of 5.18. Counted as the logic counts,
   the FD of 5.18 needs 71 and 106 cycles against the model's 72 and 96,
   within the 128 of the pull-in row, and the model is optimistic by
   about ten cycles below 800 MHz. That is the
   side on which the 5% run found the transistors' phase further out
   than the model's, from the PD's weaker charge just outside the window.

   The bench starts the old detector's three flip-flops in the model's
   state through ``.ic`` on their slave latches, since its Q3 moves only
   when Q2 rises. From the operating point instead (run ``run2``, 240
   cycles) it took 2 and 4 slips and 17 and 35 FD cycles, with no lock
   above by cycle 240. The new FD needs no preset: its state comes from
   the edges before the release, as in the model, and its first slip
   pumps down from the divider's reset state as the model's does.

5.18 Clocked-CMOS circuit of the frequency detector
   The FD of 5.15 is drawn again in the detector's schematic with the
   model's function and no kit cells. Its thirteen flip-flops are clocked
   CMOS (C2MOS) flip-flops: the master is a clocked gate that computes the
   next state, open while the master phase ``pm`` is high, and the slave a
   clocked inverter, open while the slave phase ``ps`` is high. The two
   phases come from delayed copies of ``refclk`` (four inverters and two
   NOR gates). At the rising edge the slave opens two gate delays after
   the master has closed, and at the falling edge the master opens two
   gate delays after the slave has closed, so no path between two
   flip-flops can race the clock, whatever its depth or sign. A single
   inverted clock does not give that to a clocked CMOS flip-flop whose
   output reaches another through an inverter. Q3's master takes ``fq1``,
   ``fq2`` and ``fq3`` from slaves that open only after it has closed, so
   the race of 5.6 cannot arise. The PD, V/I, pumps, replica loop, hold
   buffers and the ports are as before. The architecture plans the FD in
   kit flip-flops. Twelve of them (5.15) made the detector-pump bench 2.7
   times and the loop bench 1.6 times as long, so this FD is drawn by
   hand, and its section of the schematic was written by a script from a
   device list with the reason for each size.

   The registers are listed in the table below. Each next state follows a
   term of the model's ``frequency_detector`` block. The slip register
   stays a four-stage shift register, and the three-bit dwell count and
   its pulse become a four-stage twisted-ring count, which needs no adder
   and whose eighth state (0001) is decoded from two stages.

   =============  ===========================================  ===============
   Register       Next state at the rising reference edge      Model term
   =============  ===========================================  ===============
   ``fq1``        ``div_i``                                    ``q1``
   ``fq2``        ``div_q``                                    ``q2``
   ``fen``        ``pump_en``                                  ``en_last``
   ``fq3``        ``fq2 ? !fq1 : fq3``                         ``q3``
   ``fs1``        ``fq2 & fen``                                ``slip[0]``
   ``fs2..fs4``   the stage before                             ``slip[1..3]``
   ``fj1``        ``run & !fj4``                               ``dwell``
   ``fj2..fj4``   ``run &`` the stage before                   ``dwell``
   ``fdw``        ``run & fj4 & !fj3``                         ``dwell_pump``
   =============  ===========================================  ===============

   ``run`` is ``!fq2 & !fs1 & fen & (fq1 ^ fq3)``, one complex gate. The
   FD runs while ``fdact`` is high, the NOR of ``fq2``, ``enb`` and
   ``quiet``, and ``quiet`` is the NOR of ``fs1`` to ``fs4`` and ``fdw``.
   The gates after ``fdact`` that drive the FD pump's switches (``fdidle``,
   ``fupb``, ``fup``, ``fdn``, ``fdnb``) keep their function. A design-time
   script that steps the model's rule and these equations side by side
   found them equal in every cycle, in 20 runs
   of 20000 random edges and 20 runs of 20000 edges of a drifting phase
   with slips, dwells and changes of the pump enable.

   The masters are dynamic: each floats while the slave phase is high,
   at most half a reference cycle. Each slave output has a keeper, an
   inverter (where the logic needs one anyway, that one) and a feedback
   inverter, because at an operating point the reference is low and
   every slave is closed. The keeper's pull-down (L = 1 µm) is sized to
   a third of the slave's PMOS stack (W = 1.26 µm) at ``fast`` (ff,
   −40 °C), where NMOS is strongest. A first keeper of L = 0.3 µm on both
   sides held ``fq1`` and ``fq2`` at 0.37 V against the slave there.

   The FD has 248 transistors, against 102 in the landed FD (three
   ``dfxtp_1``, five ``inv_1``, two ``nor2_1``, a ``nand2_1`` and two
   ``buf_1``) and 438 in the drawn FD of 5.15 (twelve kit flip-flops, a
   ``clkbuf_2`` and 21 gates). The delay from the reference edge to
   ``q2``, which the model bench measures as ``fd_delay``, rose from
   0.33 ns at tt and 0.27 ns at ``fast`` to 0.79 and 0.66 ns, and is
   1.39 ns at ``slow_cold``: two gate delays of phase separation and the
   keeper that each slave overrides.

   Function on transistors. A design-time deck of the detector and bias
   alone (the divided clocks at an offset frequency
   through 300 Ω, ``cp``, ``fd`` and ``vsense`` held at 0.9 V, 1.3 µs,
   signoff's start-up file) was run at tt, ``fast`` and ``slow``. A
   script reads Q1 and Q2 of the circuit after each
   reference edge and the pump enable at the edge, steps the model's rule
   on them, and compares each cycle's charge into ``fd`` and ``q3`` with
   the rule's FD cycle and sign. A cycle's charge is taken between the
   points where the FD pump switches after two edges (the mean delay of
   ``fdact`` and 0.3 ns, 1.0 to 1.6 ns). The table below gives the FD
   cycles of each 64-cycle run by sign, the dwell cycles among them, the
   charge of an FD cycle, the cycles where circuit and rule disagree, and
   the largest charge of any other cycle.

   ==========  =======  ========  ==========  ==========  ============  ======  ==========
   Corner      Clocks   Up        Down        Dwell       Charge        Misses  Other
   ==========  =======  ========  ==========  ==========  ============  ======  ==========
   tt          +4%      0         12          0           1.60–1.63 pC  0       13.5 fC
   tt          −4%      12        0           0           1.60–1.66 pC  0       1.6 fC
   tt          +1.5%    0         6           2           1.61–1.63 pC  0       8.2 fC
   ``fast``    +4%      0         12          0           2.02–2.05 pC  0       5.0 fC
   ``fast``    −4%      12        0           0           2.00–2.06 pC  0       2.0 fC
   ``fast``    +1.5%    0         6           2           2.01–2.05 pC  0       2.2 fC
   ``slow``    +4%      0         12          0           1.28–1.30 pC  0       21.4 fC
   ``slow``    −4%      12        0           0           1.28–1.32 pC  0       4.6 fC
   ``slow``    +1.5%    0         6           2           1.28–1.30 pC  0       16.6 fC
   ==========  =======  ========  ==========  ==========  ============  ======  ==========

   Every slip gave four cycles of the sign of the side it left by, and
   the dwell cycles at +1.5% came 9 and 17 edges after a slip's first,
   on the rule's edges. The largest other cycles follow a slip's fourth,
   where the pump turns off later after the edge than it turns on. With
   the pump enable low from 600 to 633 ns at tt, the two edges before
   the exit at 642 ns armed nothing, and that slip got only the two
   cycles that earlier in-window edges had armed, as the rule gives.

   Retention. The +4% deck was run with the reference and the divided
   clocks at half the frequency, so that each phase lasts a whole 20 ns
   reference cycle, at ``fast_hot`` (ff, 125 °C, 1.71 V) and at ff,
   125 °C and 1.89 V. A master floated for up to 18.9 ns, and each run
   gave four FD cycles a slip and no miss. A master node that started
   within 0.3 V of a rail ended at least 0.71 V (1.71 V) and 0.77 V
   (1.89 V) from half the supply, and moved by at most 82 and 105 mV,
   in Q1 and Q2, whose data inputs switch while they float. The other
   masters moved by at most 22 mV. A node that starts nearer half the
   supply is one that sampled ``div_i`` or ``div_q`` on its edge, as Q1
   does in lock; its slave and keeper resolve it.

   Simulation time. The detector-pump bench at tt without mismatch
   samples (``signoff sim signoff/bundl.toml pdcp --corner tt --samples
   0``, which runs only the tt row) ran on the landed detector and on this
   one side by side, from copies of the project that differ only in the
   schematic, before the transients were shortened (7.6). The landed
   deck took 116.3 s of analysis (1 min 59 s of
   CPU) and this one 300.2 s (5 min 3 s), 2.58 times. The 1.3 times
   sought was not reached. The figures are in the table below.

   =======================  ===============  ===============
   Figure                   Landed FD        This FD
   =======================  ===============  ===============
   Static phase at 0.5 V    −13.59 ps        −15.50 ps
   Static phase at 0.9 V    +0.99 ps         +3.77 ps
   Static phase at 1.3 V    −27.27 ps        −27.41 ps
   Replica loop margin      73.06°           73.06°
   Hold buffer bandwidth    39.26 MHz        39.26 MHz
   Hold buffer peaking      0.084 dB         0.084 dB
   =======================  ===============  ===============

   The static phase moved by up to 2.8 ps. In lock Q1 samples ``div_i``
   at its own edge, and the clock transistors of Q1's master switch at
   that instant next to the data transistors on ``fdi``, whose inverter
   shares ``i1`` with the PD's ``div_i`` path. An inverter in front of the
   masters of Q1 and Q2 (two transistors more, since Q2's port inverter
   then merges with its keeper's) would isolate it; it was not tried.

   The causes of the time were measured on the landed deck with 100
   minimum transistors added (three design-time runs side by side).
   As 50 inverters with their inputs tied to the rails they made it 1.49
   times as long (174 against 116 s), so 1.3 times allows about 60
   transistors more than the landed FD, while thirteen flip-flops of
   eight transistors already need 104. As a chain of 50 inverters that
   toggles at every reference edge they made it 2.60 times as long
   (302 s): nodes that switch at every edge, as the phase generator and
   the flip-flops' clock transistors here do, cost far more than quiet
   ones. Operating points cost more than their share: the
   deck runs 27 of them, and one with the pumps enabled took 965 Newton
   iterations (dynamic gmin stepping) on the landed detector, and on this
   FD 1211 with keepers, 1760 with keepers of L = 0.5 µm (dynamic gmin
   stepping failed and true gmin stepping took over), and true gmin
   stepping with no keepers. The first version, with no keepers and a
   phase generator of two cross-coupled NOR gates, made the deck 2.75
   times as long (6 min 28 s against 2 min 21 s of CPU, two
   runs 20 minutes apart), and breaking
   the cross-coupled loop halved the time of one of its operating points
   (12.4 against 6.5 s). The transient runs of the deck kept 1.0 to 1.1
   times as many time points.

   Reaching 1.3 times needs the FD's state in fewer flip-flops. The model's state
   after the four sampling flip-flops (slip register, dwell count and
   pulse) has 16 reachable states once the constraints between them are
   counted: a dwell count of three or more comes only with an empty slip
   register. Four flip-flops could therefore hold what nine hold here,
   at the cost of a next-state logic of four inputs a bit.

   The clocked-CMOS FD was taken back out of the schematic after the
   clean-clone run of ``.ci/run`` on 68c04ff. At ``slow_cold`` the
   detector-pump bench's operating points at 1.3 V in standby failed
   dynamic gmin stepping on a singular matrix at ``xdet.vbpf``, true gmin
   stepping overflowed an expression of the kit's models ("4.77873e+198, 2
   out of range for ^"), and signoff voided the run, so three of the
   project's rows had no value there. The same run's phase search at
   1.3 V read −3.53 fC at 0 ps and −0.03 and −0.04 fC at 200 and 202 ps,
   a flat charge that put the static phase at 190 ps, where the old
   detector gave 56 ps at ``slow``. Neither was seen at tt, ``slow`` or
   ``fast``, where the bench ran while designing. The cause is not found
   yet. The dynamic masters and the keepers add nodes that the standby
   operating point, with ``cp`` and ``fd`` on 1 TΩ, has to resolve, and
   the same run's loop benches met every row at all five corners. The
   schematic keeps the old FD (``fd_circuit``), and the generator of the
   FD section is out of the tree with it. Both causes were found with the
   third circuit (5.19).

5.19 Frequency detector in eight clocked-CMOS flip-flops
   The FD of 5.15 was drawn a third time, on a copy of the project, with
   the state after the four sampling flip-flops (Q1, Q2, Q3 and the pump
   enable of the edge before) held in four flip-flops instead of nine.
   The model's slip register, dwell count and dwell pulse reach 28
   combinations from reset, and merging those that give the same FD
   cycles on every later sequence of edges leaves fifteen: no slip armed
   with a dwell count of 0 to 7, and seven armed states by the age of
   the newest armed edge and its dwell count. The codes were searched
   for the fewest literals in the next-state functions. In the one drawn
   the armed flag is a single bit, and an armed edge loads all ones,
   which is also the state held in lock, so no state node moves while
   the loop is locked. The flip-flops are those of 5.18 on the same two
   phases, each state master one clocked complex gate of at most five
   series transistors. The FD has 214 transistors against 248 in 5.18
   and 102 in the landed FD, 32 of them on the phases against 52.

   A design-time script read the FD's transistors from the netlist,
   solved each gate as switches, and stepped it beside the model's rule
   over 400 000 random and drifting-phase edges with no disagreement.
   The transistor decks of 5.18 at tt, ``fast`` and ``slow`` gave four
   cycles of the right sign on every slip, the dwell cycles on the
   rule's edges and no miss, and the retention runs at ff and 125 °C
   kept every stored node at least 0.71 V from half the supply.

   The standby operating point at ``slow_cold`` failed at first as in
   5.18. Decks of that one point, with parts of the FD replaced by
   sources, showed that no single node or keeper causes it: the point is
   poorly conditioned, and gmin stepping passes it or not depending on
   the inverters that drive the standby switches. With the kit inverters
   of the landed detector in place of minimum ones, the detector-pump
   bench ran at all five corners with no failed operating point. That is
   a path that works, not a margin. A starting solution for the standby
   points in the bench would remove the dependence (``pdcp_standby_op``).

   The static phase of 190 ps at ``slow_cold`` and 1.3 V in 5.18 is the
   PD's offset of 5.5, and the bench's phase search is what read it
   badly. A sweep of the bench's transient over eleven phases from 0 to
   600 ps gave a monotonic charge on both detectors, with the zero at
   201 ps on the landed detector and 203 ps on this one. The bench
   solves a third point by a secant through 0 and 200 ps, and then a
   secant through the third point and the nearer of the other two. Here
   the third point fell within 3 ps of the second, where the charges
   differ by about 40 aC on the true slope but the bench read 0.2 aC, so
   the last secant gave +197 ps on the landed detector, near its zero by
   chance, and −489 ps on this one. The search needs a bracket or a
   secant through the far point (``pdcp_phase_search``).

   Times. The detector-pump bench without mismatch samples ran at the
   five corners on this FD and on an unchanged copy of the project, 18
   minutes apart, and took 1010 against 501 s of analysis (1.69 to 2.35
   times by corner), and 157 against 83 s at tt side by side. The loop
   bench at tt, the two side by side on the projects before the solver
   change of 9.2, took 33.7 against 25.2 CPU minutes (settling run 6.0
   against 3.6, run-in 4.0 against 2.6 and window 15.3 against 12.0).
   Both met every loop row, with a lock wander of 5.40 against 4.27 ps.
   The pump and model benches met their rows at every corner, with the
   delay from the reference edge to ``q2`` at 744 ps at tt against the
   landed 330 ps. A copy of the detector-pump deck with the phase
   generator replaced by two inverters ran 17% faster side by side, not
   checked for races or retention.

   =======================  ===========  ==========  =============  ==========
   FD                       Transistors  Flip-flops  Detector-pump  Loop bench
   =======================  ===========  ==========  =============  ==========
   Landed                   102          3 (kit)     1              1
   Kit flip-flops (5.15)    438          12 (kit)    2.7            1.6
   Clocked CMOS (5.18)      248          13          2.58           1.3 to 1.8
   Four state bits (5.19)   214          8           1.9 to 2.0     1.34
   =======================  ===========  ==========  =============  ==========

   The three circuits follow the model's rule on transistors, and none
   reaches the simulation time that the sign-off run allows: with KLU
   the loop bench takes 21 to 23 CPU minutes a corner on the landed FD
   (9.2), and 1.34 times that is about 30 against the 25 allowed, while
   the detector-pump bench, twice as long, runs 50 times in a sign-off. The FD's state is what costs the
   time: fifteen states need four flip-flops beside the four that sample,
   each clocked at every reference edge. The detector keeps the old FD,
   and ``fd_circuit`` stays open with these three attempts.

5.20 Static phase at slow_cold on the extracted detector
   The first extraction of the drawn detector moved the detector-pump
   bench at ``slow_cold`` (no mismatch, ``signoff sim`` while designing)
   from -13.9, -36.5 and +197 ps at 0.5, 0.9 and 1.3 V on the schematic
   to -82, +134 and +482 ps, and with the row's 20 samples 16 read over
   300 ps (worst 638 ps). tt, ``slow``, ``fast`` and ``fast_hot`` read 54
   to 81 ps without mismatch. The schematic itself had one of 20 samples
   over the limit there (332 ps), which the open row had hidden. At 1.3 V
   the charge a cycle at zero phase was -7.2 fC against -3.5 fC, and its
   slope half the schematic's.

   Runs of the extracted netlist with parts of its capacitance taken out
   placed the cause. Without the wiring of the pump's switch and source
   nodes (``sp``, ``sn``, ``tp``, ``tn``, ``uh``, ``dh``, ``rp``, ``rn``)
   the 1.3 V point read 198 ps, and without that of the six switch clocks
   346 ps with the slope restored. At ss, -40 °C and 1.3 V the DN path's
   second switches conduct through their PMOS alone, and the HVT PMOS
   turned on late enough that its source node's charge landed in ``cp``.
   With ``MSD2P``, ``MSD3P``, ``MSD5P`` and the replica's ``MRS3P`` at
   standard VT, the extracted cell read -81, +113 and -10 ps without
   mismatch, and 54 to 100 ps at the other four corners. With the 20
   samples 3 read over 300 ps (worst 387 ps, sample 14 at 1.3 V), and
   the spread at 1.3 V grew to 197 ps (sigma). The schematic with the
   same change read within 295 ps on the 18 samples that ran.

   Two more changes were tried on the extracted netlist with the same
   samples. Twice the width of the final clock-buffer stages left samples
   1 and 14 at -317 and +398 ps, and twice the width of every pump switch
   moved them to -386 and +222 ps. Taking the wiring of the switch nodes
   out of samples 1, 8 and 14 left them at -267, +101 and +330 ps, and
   that of the clocks at -331, +361 and +373 ps. The spread comes from the switches' own mismatch at that
   corner, not from the drawn wiring. The standard-VT switches are
   landed, and ``slow_cold`` with mismatch stays an open item of the
   project's own (``static_phase_slow_cold``), since signoff runs a row's
   samples at tt.

5.21 Detector alone in its own configuration
   The first clean-clone run with the drawn detector (55ec9b5) failed the
   ``detector`` configuration's ``static_phase`` row although its 20
   samples at tt were met (277.7 ps), because the detector-pump bench also
   held the bias and the filter, which have no layout. That configuration
   now lists the detector alone, and ``benches/pdcp_alone.spice`` gives
   the bench the behavioural bias (10 µA into ``ib_pump`` and ``ib_ota``)
   and filter of ``spice/behav_blocks.spice`` under the cells' names. The
   transistor bias and filter stay in the same bench in ``bundl.toml``.
   Run whole while designing, the row read 34.7 to 252.8 ps over its 20
   samples at tt on the extracted detector.

5.22 Frequency detector gated by the logic
   The FD that pumps in every cycle of a slip turns the frequency error
   round (5.15), and the three circuits that drew the slip register and
   dwell count in the detector made the benches too long (5.19). The
   register and the count now live in the logic, which drives ``fd_en``
   (architecture, section 2.1), and the detector keeps the sampling flops
   and one retiming flop. Q3 is a kit ``edfxtp_1`` on the reference clock,
   whose D is the Q_N of ``XF1`` (now a ``dfxbp_1``) and whose DE is Q2.
   ``XFEN``, a ``dfxtp_1``, retimes ``fd_en`` on the rising reference edge
   into ``fd_en_r``, and ``XACT``, a ``nor3b_1`` with ``fd_en_r`` on its
   inverted input, runs the FD pump while Q2 is low, ``fd_en_r`` is high and
   the pumps are enabled. ``XBQ1`` buffers Q1 out to ``q1``. The FD has 148
   transistors against 102, with four flip-flops on the reference clock
   against two on it and one on Q2. The first node of the ``div_q`` input
   chain, which was named ``q1``, is now ``dq1``.

   A deck of the detector alone on the extracted layout, with the
   transistor bias, ``cp``, ``fd`` and ``vsense`` held at 0.9 V and the
   divided clocks 4% fast and 4% slow through 300 Ω, drives ``fd_en``
   through 1 kΩ as the logic would: high from the falling edge after each
   first out-of-window edge for four cycles, and once for two cycles while
   Q2 is high. Each run covers three slips in 70 reference cycles. The
   charge into ``fd`` is taken from 1.6 ns after each reference edge to
   1.6 ns after the next, since the pump current starts 2.0 ns and stops
   1.15 ns after the reference source's edge (windows that began 2 and
   5 ns after the edge gave part of the first pumping cycle to the exit
   cycle). The following table gives the figures of ``signoff sim
   tests/cases/fd_gate.toml fd_fast`` and ``fd_slow`` at tt on the tree of
   c09a6fa.

   ================================  ============================  ============================
   Figure                            4% fast                       4% slow
   ================================  ============================  ============================
   First out-of-window edges         14, 39, 64                    14, 39, 64
   Pumping cycles                    15-18, 40-43, 65-68           15-18, 40-43, 65-68
   Charge of the four cycles (fC)    −1625, −1611, −1611, −1575    +1674, +1607, +1607, +1559
   Charge of a slip                  −6.42 pC                      +6.45 pC
   Whole pumping cycle               −80.54 µA                     +80.36 µA
   Q2 low, ``fd_en_r`` low           at most 0.62 fC               at most 1.05 fC (exit edge)
   ``fd_en_r`` high, Q2 high         at most 0.16 fC               at most 0.13 fC
   Q2 high, ``fd_en_r`` low          at most 0.42 fC               at most 0.31 fC
   ================================  ============================  ============================

   Every slip pumped for exactly the four cycles in which ``fd_en_r`` was
   high, down with the clocks fast and up with them slow, and Q3 took the
   inverse of Q1 at each in-window edge. The first cycle of each run, from
   the operating point, moved 1.9 and 1.3 fC. The pump's gate rose 1.21 ns
   after the reference edge at ``ref`` and fell 0.77 ns after it. The
   drawn FD of 5.15 gave −1.61 and +1.61 pC a cycle in its deck.

   The pump deck's sequence is again the one of 7.13 that suits this Q3,
   with ``fd_en`` rising at 60 ns, so that the edge at 90 ns retimes it
   as the first FD window begins and the FD pump never runs from the
   flops' power-up state. The detector-pump bench ties ``fd_en`` to
   ``vss`` on its instance line for now. The following table gives the
   benches at tt on the extracted layout, on the tree of c09a6fa and on an
   unchanged copy of 1bd3ef0 (``signoff sim signoff/bundl.toml pumps`` and
   ``model``, and ``signoff sim signoff/detector.toml pdcp --samples 0``,
   each run beside one other).

   ==========================================  ==================  ==================
   Figure                                      Gated FD            Unchanged
   ==========================================  ==================  ==================
   PD pump mismatch (pumps)                    0.207%              0.219%
   FD up, 0.5 / 0.9 / 1.3 V (pumps)            78.92 / 80.37 /     78.71 / 79.90 /
                                               81.22 µA            78.97 µA
   FD down, 0.5 / 0.9 / 1.3 V (pumps)          79.86 / 80.56 /     79.85 / 80.55 /
                                               80.62 µA            80.63 µA
   Reference to ``q2`` (pump deck)             801 ps              698 ps
   Phase margin, bandwidth (model)             60.5°, 1.95 MHz
   Relock at 125 °C, cold lock (model)         37.6 ps, 7.42 µs
   Static phase, 0.5 / 0.9 / 1.3 V (pdcp)      −66.5 / −22.0 /     −67.2 / −18.0 /
                                               −56.0 ps            −56.3 ps
   Replica margin, hold bandwidth (pdcp)       72.9°, 36.0 MHz     72.9°, 36.0 MHz
   Analysis time (pdcp)                        128.6 s             117.2 s
   ==========================================  ==================  ==================

   The delay to ``q2`` grew with the two more flip-flops on the FD's clock.
   At 0.9 V the FD's up current in the pump deck's window (80.37 µA) now
   equals its whole pumping cycle in the check deck (80.36 µA), where the
   unchanged sequence read 79.90 µA.

   The loop bench at tt (``signoff sim signoff/bundl.toml loop --corner
   tt``) ran on c09a6fa side by side with the unchanged copy, each holding
   ``fd_en`` low through 200 Ω in every run. Its figures are in the
   following table.

   ==========================  ==============  ==============
   Figure                      Gated FD        Unchanged
   ==========================  ==============  ==============
   ``lock_wander_ps``          7.52            7.30
   ``static_error_ps``         −2.55           −0.42
   ``step_peak``               1.110           1.110
   ``settle_us``               1.095           1.075
   ``peak_error_pct``          1.81            1.75
   ``settle_error_pct``        19.31           17.83
   ``window_slope_ps``         3.12            3.19
   ``spur_dbc``                −64.31          −64.34
   ``dj_pp_ps``                3.97            4.07
   ``fd_pulses``               0               0
   ``power_mw``                5.347           5.339
   CPU minutes                 16.8            15.6
   ==========================  ==============  ==============

   Every row at tt was met, with ``fd_silent`` at 0. The run took 1.08
   times the CPU time of the unchanged detector beside it (settling run
   4.0 against 3.6 minutes, lock window 6.4 against 6.0). The clean-clone
   run of 55ec9b5 had taken 26.9 CPU minutes at tt, with the whole
   sign-off running on eight cores. ``agree_settle`` at 19.3% is 0.7 points from its limit at tt,
   and the settling time it compares is 20 ns longer than on the unchanged
   detector.

5.23 Static phase at slow_cold between the bench's filter voltages
   The detector-pump bench read the static phase at 0.5, 0.9 and 1.3 V
   only, with div_q falling exactly 5 ns after div_i rises. At
   ``slow_cold`` the offset peaks between those points. With the filter
   in steps of 0.1 V and the divider's own quadrature (7.24), the bench
   in the loop's configuration (transistor bias and filter, extracted
   detector, no mismatch, ``signoff sim signoff/bundl.toml pdcp --corner
   slow_cold --samples 0`` on the tree that became 8781ec3, with a
   longer divider run) read -85.6, -122.7, +4.3, -3.3, +113.3, +345.8,
   +399.1 and +337.8 ps from 0.5 to 1.2 V, and the detector's own configuration (behavioural bias and
   filter) +371.8 ps at 1.1 V, against the row's 300 ps before any
   mismatch. In the detector's own configuration tt read 19 to 69 ps and
   ``fast_hot`` 88 to 102 ps over the same steps.

   The cause was found on copies of the extracted netlist at
   ``slow_cold``, 1.0 V and zero phase, with div_q falling 5 ns after
   div_i rises and the net charge a cycle into the held filter as the
   measure (-4.35 fC; at the pump's 20 uA a femtocoulomb is 50 ps, and
   here the charge's slope over the phase is about half that current):

   - Nearly all of it (-4.3 fC) enters in the 5 ns after div_q's fall,
     which ends both pulses.
   - Taking out the wiring capacitance of the six switch clocks left
     -1.41 fC, of ``dq4`` and ``dqn`` alone -0.58 fC, and of only the
     7.5 fF between ``dq4`` and ``dqn`` -2.08 fC. Taking out that of
     ``cp``, ``tp`` and ``tn``, ``hold``, ``uh`` and ``dh`` or the replica
     nets moved it by 0.5 fC or less, and that of ``sp`` and ``sn`` left
     -2.57 fC.
   - At the end of the pulses ``dq4`` crosses 1.28 V 125 ps after ``dqn``
     crosses 0.5 V, and 38 ps after it without the wiring of ``dq4`` and
     ``dqn``.

   At ss, -40 °C and 1.71 V, with ``cp`` near 1.0 to 1.2 V, the UP
   stack's source switches (``sp`` near 1.4 V) conduct through their PMOS
   alone and the DN stack's (``sn`` near 0.63 V) through their NMOS
   alone. So the UP current leaves ``tp`` when ``dqn`` rises, and the DN
   current leaves ``tn`` only as ``dq4`` falls, one heavily loaded
   inverter later: by the halves' thresholds the DN pair makes before it
   breaks while the UP pair breaks before it makes, and the DN pulse ends
   later. The drawn pair, with 7.5 fF between the two clocks and 10 fF to
   the rails on top of 24 switch gates each, stretches that inverter's
   delay. At the
   pulses' start ``din`` leads ``di4`` and ``refn`` leads ``ref4`` in the
   same way, which likely adds to it. At lower filter voltages, where
   both halves of the UP switches conduct, the bench stayed within 125 ps
   from 0.5 to 0.8 V.

   Three changes were tried on copies of the extracted netlist (none was
   drawn), with the net charge at 1.0 V and zero phase:

   1. Both pulses made at the ``cp``/``hold`` pair by ``ref`` and ``div_i``
      each ANDed with ``div_q`` (stage 2 of the ref and div_i buffers a
      NOR with ``dqn``), the source switches always on and the ``uh`` and
      ``dh`` paths off: -4.1 fC, presumably because the same split of
      halves then sits between ``refn`` and ``di4`` at both edges.
   2. Stage 4 of the div_q buffer twice as wide: -3.6 fC; stages 3 and 4
      twice and three times as wide: -3.1 and -2.7 fC.
   3. The NMOS of the DN source switch on ``dq2``, one stage before
      ``dqn``: +0.5 fC at 1.0 V, but the zero phase at 0.5 to 0.9 V,
      estimated from two phases a voltage with the divider's quadrature,
      moved to -263 to -354 ps, where the UP switches' NMOS conducts too;
      with half its fingers on ``dq2`` -2.9 fC at 1.0 V.

   Other single changes did not help either: the UP switches' PMOS at
   standard VT (-5.0 fC), a cross-coupled inverter pair between ``dq4``
   and ``dqn`` (-5.0 fC), the ``uh`` and ``dh`` hold switches always on
   (-4.3 fC). The mend the cause asks for is switch clocks whose true and
   inverse edges cross together in all three buffer columns (for
   instance the true output through a pass gate matched to the inverse's
   inverter, from the same node), drawn, extracted and run over the
   corners and the 20 samples. Emulated on a copy of the extracted
   netlist, with ``ref4``, ``di4`` and ``dq4`` driven by their last
   inverter from the first stage's output through an always-on pass gate
   (NMOS 0.42 um, PMOS 0.84 um) and the pumps enabled from the start, so
   that the enable could be left out, it read -1.0 fC at 1.0 V against
   -4.33 fC on the same deck. Over 0.5 to 1.3 V, with the zero phase
   estimated from two phases a voltage and the divider's quadrature (no
   correction for the skew at the pins), the emulation spanned -124 to
   +174 ps at ``slow_cold`` against -126 to +674 ps without it, but at tt
   +4 to +145 ps against -82 to -14 ps, largest at 0.5 V: the pass gate,
   sized by guess, does not match the inverter at tt, and its size is
   part of the work. It was drawn and taken back (5.24), and
   ``static_phase_low_supply`` stays in ``signoff/pending`` with its
   figure. In the clean-clone run of 44f7980, 17 of its 20 samples at
   ``slow_cold`` and one of 20 at ``fast_hot`` (330.2 ps) read over
   300 ps, and the detector's own ``static_phase`` missed by one sample of
   20 at tt (306.6 ps at 0.5 V). The worst, 823.0 ps at 0.6 V in
   ``slow_cold`` sample 7, lies alone between 126.9 and 194.3 ps at 0.5
   and 0.7 V. That sample's deck, rerun with the filter at 0.6 V and
   div_i 134 ps late, held -10.6 to -11.6 fC a cycle over six cycles, on
   the line through the search's three points (-11.5, -2.9 and -0.1 fC at
   134, 649 and 823 ps), so the search found the sample's offset and not
   a passing state. With div_q low ``sp`` rested at 0.71 V there against
   1.16 V at 0.7 V; the cause was not traced further.

5.24 Switch clocks aligned by a pass gate, drawn and taken back
   The mend of 5.23 was drawn in commit 5db2c0d and taken back, because
   the loop bench then missed two rows that the detector without it
   meets. In each of the three buffer columns stage 4
   took stage 1's output through a pass gate (NMOS 1 µm on ``enp``,
   PMOS 1 µm on ``enb``, both 0.15 µm long) instead of stage 3's, so the
   inverse clock (``refn``, ``din``, ``dqn``) came through stages 2 and
   3 and the true one (``ref4``, ``di4``, ``dq4``) through the pass gate
   and stage 4, each two steps after stage 1. A 1 µm PMOS on ``enp``
   pulled stage 4's input high in standby, when the pass gate is off, so
   ``dq4`` stayed low beside ``dqn`` high. The pass gates sat in a new
   slot under stage 4, 2.6 µm lower than the buffers reach now, with
   stage 1's output down to them on metal4 and their output up to stage
   4 on metal3; DRC and LVS passed.

   Sizing, on copies of the extraction before the pass gate was drawn
   (pass gate and pull-up added as devices, stage 4's gate moved to it),
   detector alone, no mismatch, worst over 0.5 to 1.3 V:

   - the pass gate in the div_q column only moved ``fast_hot`` to -36 to
     -179 ps, so all three columns had it;
   - in all three, NMOS and PMOS 0.42 and 0.84 µm left ``slow_cold`` at
     +269 ps (1.2 V), 0.7 and 1.4 µm read -163 to +85 ps there and up to
     +111 ps at tt and ``fast_hot``; 1 and 1 µm and 1 and 2 µm came out
     alike.

   Drawn, on the tree of commit 5db2c0d (``signoff sim
   signoff/detector.toml pdcp --corner C --samples 0``), against the same
   deck before it:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before (ps, 0.5 to 1.3 V)
        - Pass gate 1 and 1 µm
        - Pass gate 1 and 2 µm
      * - ``slow_cold``
        - -123 to +379
        - -120 to +187
        - -178 to +60
      * - tt
        - -70 to -19
        - -33 to +80
        - -46 to +100
      * - ``fast_hot``
        - -102 to -88
        - -59 to +75
        - -53 to +100

   The 1 µm PMOS was chosen: its worst is 9 ps above the 2 µm one's at
   ``slow_cold`` and 20 to 25 ps below it at tt and ``fast_hot``, where
   the mismatch samples of ``static_phase`` run.

   With mismatch, 20 samples a corner on the same tree (design-time runs
   with ``--samples 20``):

   - ``slow_cold``: 11 of 20 read over 300 ps (17 of 20 before), the
     worst 618.9 ps at 0.6 V in sample 18 (823.0 ps before). Ten of the
     eleven miss at 0.6 or 0.8 V, most at that voltage alone, with the
     offset well away from both neighbours, and one at 1.2 V: sample 18 read 112.8, 618.9 and
     131.7 ps at 0.5, 0.6 and 0.7 V, and the search's first point at
     0.6 V, 120 ps, held -8.9 fC a cycle where 0.5 V's zero lay. Such a
     step of 6 to 10 fC a cycle is about what ``sp`` or ``sn`` would
     carry with a rest level some 0.4 V away from the filter's (5.23);
     that is a candidate and was not checked, and the cause is not
     traced.
   - ``fast_hot``: all 20 within the row, the worst 247.6 ps at 0.5 V in
     sample 5 (330.2 ps before, in the clean-clone run of 44f7980).
   - tt, the detector's own ``static_phase``: all 20 within the row, the
     worst 269.6 ps at 0.5 V in sample 5 (306.6 ps before); with the
     transistor bias and filter (``signoff/bundl.toml``) 179.9 ps in
     sample 4 (275.0 ps before).

   The loop bench at tt on the same tree (``signoff sim
   signoff/bundl.toml loop --corner tt --samples 0``) read
   ``agree_settle`` 5.04% (19.7% before), ``ref_spur`` -65.5 dBc,
   ``det_jitter`` 7.11 ps, ``power`` 5.35 mW and the lock window's slope
   +5.19 ps a cycle. The clean-clone run of 5db2c0d, stopped once the
   ``bundl`` configuration's spec checks had ended (1564 s), then read
   over the five corners:

   .. list-table::
      :header-rows: 1

      * - Corner
        - ``det_jitter`` (ps)
        - ``agree_settle`` (%)
        - ``ref_spur`` (dBc)
        - Window slope (ps a cycle)
      * - tt
        - 7.11
        - 5.04
        - -65.5
        - +5.19
      * - ``slow``
        - 7.11
        - 32.8 (transistors 0.667 µs, model 0.886 µs)
        - -76.0
        - +5.84
      * - ``slow_cold``
        - 19.07
        - 1.60
        - -65.1
        - +10.15
      * - ``fast``
        - 11.21
        - 14.5
        - -58.0
        - +7.71
      * - ``fast_hot``
        - 9.17
        - 11.6
        - -63.6
        - +6.92

   ``det_jitter`` at ``slow_cold`` (19.07 ps against 15 ps; 10.22 ps
   without the pass gates) and ``agree_settle`` at ``slow`` (32.8%
   against 20%; the step's peak agreed to 0.18%, so the settling times
   parted in the tail) missed. At ``slow_cold`` the lock window's phase
   still moved 10.2 ps a cycle, which suggests that the peak-to-peak
   there holds a drift of the locked phase rather than ripple (the spur
   read -65.1 dBc); that was not checked further. Landing the pass
   gates would have traded two met rows for the static phase, so they
   were taken back, and ``static_phase_low_supply`` and the detector's
   own ``static_phase`` stay in ``signoff/pending``. They were tried
   again in 5.25 before those causes were found, and both rows missed
   again.

5.25 Gap between the switch halves at ``slow_cold``, drawn with the pass gates and taken back
   Of the samples of 5.23 and 5.24 that missed at one voltage alone,
   ``slow_cold`` sample 18 of the pass-gate tree (commit 5db2c0d,
   618.9 ps at 0.6 V) was traced on a copy, with div_i 120 ps late, div_q
   placed by that sample's quadrature (4.64 ns) and the net charge a
   cycle into the held filter read from 54 to 74 ns:

   .. list-table::
      :header-rows: 1

      * - Filter
        - Charge a cycle
        - ``sp`` over the cycle
        - ``tp`` in the pulse, ``uh`` at rest
      * - 0.5 V
        - +0.02 fC
        - 0.546 to 0.563 V
        - 0.52 V, 0.51 V
      * - 0.6 V
        - -8.78 fC
        - 0.71 to 0.88 V, still moving
        - 0.63 V, 0.62 V
      * - 0.7 V
        - -0.22 fC
        - 1.16 to 1.21 V
        - 0.75 V, 0.745 V

   At ss, -40 °C and 1.71 V the SVT N half of the UP div_q switches
   (``MSU1``, ``MSU4``) stops passing 20 µA once its source nears
   0.7 V, and the P half passes it only with ``sp`` near 1.2 V. Between
   the two no half conducts, ``sp`` has no settled level, and a sample's
   mismatch decides where that band falls; this is the candidate named in
   5.24. Sample 7 of the landed detector (823.0 ps at 0.6 V, 5.23) rested
   ``sp`` at 0.71 and 1.16 V at 0.6 and 0.7 V, the two levels of this
   table; it was not traced further.

   On copies of the extraction, with no mismatch, the N halves of all
   four div_q switches and of the replica's two at LVT took the band out:
   sample 18 read -175 to +53 ps (-121 to +619 ps before) and the nominal
   pass-gate tree -133 to +140 ps at ``slow_cold``, -38 to +77 ps at tt
   and -60 to +78 ps at ``fast_hot``. On a copy of the landed detector,
   without the pass gates, four mixes of these flavours (the UP N halves
   at LVT, with or without the DN ones, the UP reference and hold
   switches' P halves at SVT, or both) left 1.0 to 1.2 V at 291 to
   428 ps, so there the clocks' skew of 5.23 is the cause and the
   flavours do not mend it. Moving the edges of div_i and div_q from 80
   to 400 ps moved the static phase at 0.9 to 1.1 V by 77 to 100 ps, on
   the landed detector and on the copy with pass gates and LVT N halves
   alike, so the input edge rate does not set the pass gates apart.
   Stage 4 fed from stage 1 by no pass gate, only re-wired on a copy (div_q
   column with its standby gate, all three columns), read -301 to +163 ps
   at ``slow_cold`` and up to +214 ps at tt without mismatch: the true
   clock then leads the inverse by stage 2's delay, so it was not drawn.

   The pass gates of 5.24 with the N halves at LVT were drawn (commit
   ff8075c; DRC and LVS passed) and run on that tree:

   - ``signoff sim signoff/detector.toml pdcp --corner slow_cold
     --samples 20``: 7 of 20 samples over 300 ps (11 with the pass gates
     alone, 17 on the landed detector), the worst 536.4 ps at 0.8 V in
     sample 7. Six of the seven miss at 0.8 V. Sample 7 there, div_i
     150 ps early, held ``tp`` at 1.05 V in the pulse and ``uh`` at
     1.18 V at rest against 0.80 V on ``cp`` and ``hold``: the UP
     reference and hold switches (N LVT, P HVT) leave the same kind of
     band at ``tp`` and ``uh``. With their P halves at SVT, on copies of
     three samples, sample 7 read -279 and -230 ps at 0.7 and 0.8 V,
     sample 5 -211 ps at 0.9 V and sample 2 268 ps at 1.2 V: no mend.
   - ``signoff sim signoff/bundl.toml loop --corner
     tt,slow,slow_cold,fast,fast_hot --samples 0``: ``det_jitter``
     18.50 ps at ``slow_cold`` (the lock window's phase moving 10.13 ps a
     cycle) and ``agree_settle`` 32.7% at ``slow`` (transistors
     0.667 µs, model 0.885 µs), the two rows that the pass gates missed in
     5.24, so the band does not set them; the loop bench's other rows held, with ``ref_spur`` at worst
     -56.3 dBc (``fast``), ``power`` 5.35 mW at tt and the settling
     run's static error at ``slow_cold`` -18.6 ps (341.8 ps on the landed
     detector).

   After the step at ``slow`` the phase has a slow tail. Its overshoot,
   as a share of the step, was 10.2% on the landed detector, 8.5% in the
   model and 8.6% on this tree, and it came inside the 5% band after
   about 54, 44 and 33 reference cycles (``settle.raw`` and
   ``model_step.txt`` of the clean-clone run of 64ca3b0 and of this
   tree's run). The peaks agree, and the tails part: on
   this tree the tail decays faster than the model's. A detector whose
   offset moves with the filter voltage would add such a term; that was
   not checked.

   The tree was taken back, as in 5.24, because it trades two met rows
   for the static phase. This is the third recorded attempt at
   ``static_phase_low_supply`` after the bench showed it (5.23 on copies,
   5.24 and this note drawn), and the row stays in ``signoff/pending``,
   unmet. Its landed figure is 823.0 ps (17 of 20 samples over 300 ps),
   and the best drawn, this tree, 536.4 ps (7 of 20). What it needs, in
   the order found: reference, hold and div_q switches with no band at
   ss, -40 °C and 1.71 V where neither half passes the pump current;
   switch clocks whose true and inverse edges cross together; and, with
   those clocks, the causes of the lock window's drift at ``slow_cold``
   and of the faster tail at ``slow``.

6 Behavioural loop
------------------

6.1 Divider edges sampled on accepted time points
   ``adc_bridge`` sees ``ck`` only at accepted time points, which gave up to
   21 ps of phase error. Steep ``ck`` edges through a 1 pF RC make the step
   control shrink the step at every edge.

6.2 No operating point for the phase integrator
   The oscillator's phase integrator has no DC solution. The phase is forced
   to −0.25 cycle at time zero and while ``en`` is low.

6.3 Spurious frequency-detector charge at start
   Q2 starting low pumped 80 µA for about 9 ns before the first reference
   edge. Q2 now starts high, as it is in lock.

6.4 Pump driving ``cp`` far beyond the rails
   With the hold switch open and the pumps on, the ideal pump drove ``cp``
   to 20 V. The behavioural pumps fold back within 50 mV of the rails.

6.5 Extra ring period at reset release
   Resetting the behavioural divider's stages to 0 gave the first ``div_i``
   edge 17 ring periods after release. Setting them to 1 matches the
   transistor divider's reset state.

6.6 Behavioural FD behind the model
   The behavioural detector still pumped in every cycle of a slip after
   the model's FD changed (5.15). Its FD is now XSPICE flops and gates of
   the same function: Q3 loads the inverse of Q1 while Q2 is high, a
   four-stage slip register of Q2 and the pump enable of the edge before,
   and a three-bit dwell count. ``make behav`` gave a phase error of
   −5.2 ps, lock wander 2.2 ps, no FD pulse and a settling time of 1.22 µs
   from the 1 ns step, against −4.4 ps, 2.2 ps, none and 1.24 µs with the
   old FD (45 CPU seconds each, run while designing). That step does not
   slip. A copy of the deck with the reference 7 ns early, which does,
   settled in 1.32 µs with a peak of 7.8 ns on the new FD, and in 2.8 µs
   with a peak of 16.8 ns and three missed edges on the old one.

6.7 Behavioural FD through the logic's gate
   The behavioural detector carried its own copy of the slip register and
   the dwell count (6.6), a third copy of the rule beside the model's and
   the drawn attempts. It now keeps only Q1, Q2, Q3 and a flop that retimes
   ``fd_en`` on the rising reference edge, with the detector cell's port
   list (``fd_en`` in, ``q1`` out). The rule comes from ``bundl_fd_gate``
   itself, which ``fd_gate_behav`` runs in Icarus inside ngspice through
   ``d_cosim`` (``simulation="ivlng"``). The wrapper in ``rtl/cosim`` has
   one input vector and one output, because ``ivlng`` maps ports by
   position, and it declares the vector ``[0:5]``, because ``ivlng`` puts
   the first element of ``d_in`` on the vector's left bit. The model's
   ``delay`` is set to 100 ps, since it defaults to 1 ns. A design-time
   deck with the gate driven from sources gave four cycles of ``fd_en`` for
   a slip beside Q3's side and none with Q3 on the other side or the pumps
   off.

   ``make behav`` on commit c27e7e6, which compiles the wrapper first, gave
   a phase error of −2.4 ps, lock wander 4.8 ps, no FD pulse, a settling
   time of 1.24 µs and a peak of 1120.1 ps (ratio 1.118) from the 1 ns
   step, in about 30 CPU seconds, with ``fd_en`` at 0 V throughout. The
   deck of 1bd3ef0 run in the same session gave −5.2 ps, 2.2 ps, none,
   1.22 µs and 1122.0 ps. That step does not slip, so the FD is idle in
   both, and the few picoseconds come from the time points that the gate's
   events add, within the bridges' sampling error of 6.1.

6.8 Unknown FD gate at the start of a co-simulation
   In the first form of the decks (bf2a5aa) the gate's ``rst_n`` was high
   from the start. Icarus starts the gate's flops unknown, and its
   asynchronous reset acts only on an edge, which a level that is high
   from time zero never gives. The unknown bits left the slip register
   over its first four samples, and ``fd_en`` came out of the bridge at
   0.9 V over the samples at 70 and 90 ns. In the pull-in bench's run on
   the drawn detector (4% below at tt) the detector read that as high and
   pumped down for the second and third cycles after the release, which
   the rule forbids for a slip that begins with the pumps. ``make behav``
   on bf2a5aa, with ``fd_en`` at the behavioural detector's own threshold
   for those samples, gave −3.6 ps, 1.6 ps, no FD pulse, 1.22 µs and
   1118.5 ps. Every deck that co-simulates the gate, and the
   model bench, now holds ``rst_n`` low over the first falling reference
   edge, where the gate's own reset branch clears the flops.

7 Benches
---------

7.1 Ring bench blind to a slow ring
   The bench sized its first window from a 500 ps guess, and a failed
   measure was reused by the later points, so at ``slow_cold`` no figure was
   printed. The bench now counts the rises of ``ck`` before it measures,
   reruns a window with fewer than four rises with the period they show or
   three times as long, and reruns any point whose step was coarser than a
   fortieth of its period.

7.2 Charge integral of the detector-pump bench
   ngspice's ``meas tran ... integ`` read tens of fC wrong on the pump
   current (−59 fC against −1.66 fC by a trapezoid sum), so the bench reads
   ``integ()`` at the window's ends. At a reltol of 1e-3 a cycle's charge
   was wrong by up to 0.5 fC (25 ps) and not monotonic in phase, so the
   bench runs at 1e-4.

7.3 Ring measurements of the block benches
   The block benches measured all eight bands at five control voltages
   (a scout and 40 points) and three close points, while the loop and the
   model use the bands' frequencies at ``vmid`` (the band choice and the
   logic's band search) and the lock band's curve (Kvco, the preset, the
   fitted ring and the relock). The ring is now measured in three decks:
   every band at ``vmid`` (``ring_bands``, a scout and 8 points), the lock
   band at 1.5, 1.2, 0.6 and 0.3 V (``ring_curve``, a scout and 4 points,
   the 0.6 V point sized from the band's period at ``vmid``), and three
   close points about 800 MHz (``ring_kvco``, the first sized from 1.25 ns
   with no scout). Every other band takes the lock band's curve scaled by
   the ratio of their frequencies at ``vmid``, since a band changes the
   ring's load capacitance at the same current. In the full table of run
   ``tt0`` the ratio of band 0 to band 3 ran from 0.7183 at 1.5 V to 0.7066
   at 0.3 V (0.7102 at ``vmid``), and that of band 7 to band 3 from 1.3912
   to 1.4088 (1.4036), so a scaled curve is within about 1% of the measured
   one at the ends of the range and exact at ``vmid``, where the search
   counts. The parameter file keeps its format.

   The 800 MHz point is now solved again on the quadratic through the close
   points. It came from the five-point curve alone before, and at tt the
   close point there ran at 798.77 MHz. The model bench at tt (run
   ``dev_model1``) gave a phase margin of 60.51° (60.46 in run ``model0``
   before), a bandwidth of 1.951 MHz (1.961), a relock error at 125 °C of
   36.7 ps (37.1) and a cold lock in 7.40 µs (7.44).

7.4 Operating point of one mismatch sample
   In one of the twenty mismatch samples of the detector-pump bench, the
   operating point at 1.3 V needed gmin stepping, and ngspice's dynamic
   stepping drove the body expression of the OTA's ``xhigh_po`` resistor to
   −inf. The run then converged, but the error voids it. The fixed gmin
   ladder (``gminsteps=10``) avoided it in that sample but failed at
   ``slow_cold``. The bench now allows 400 Newton iterations for an
   operating point (``itl1=400``), which ran that sample with no error and
   the same offsets, and ran tt and ``slow_cold`` as before.

7.5 Tolerance of the settling run
   At the default reltol of 1e-3 the settling run's tail at tt, with the
   detector of 5.10 and 5.11, differed by up to 34 ps from the same deck at
   1e-4, and a 50 ps step at 1e-3 did not mend it: the time step across the
   pump edges leaves charge errors, as in the detector-pump bench (7.2).
   The settling run now runs at reltol 1e-4 with its 100 ps step. That
   stayed within 3 ps of a 25 ps step at 1e-4 (decks at tt while
   designing), and took 3.8 CPU minutes at tt in the clean-clone run of
   eb00535 against 2.7 in that of 0b0d7dd.

7.6 Method of the detector-pump bench
   The bench holds ``cp`` and ``fd`` at 0.5, 0.9 and 1.3 V with sources
   through 1 mΩ (1 TΩ in standby) and runs three kinds of analysis at each
   voltage.

   The replica loop gain comes from two .ac runs at the operating point
   with the clocks static, first pumping with the filter on ``cp`` and
   ``fd``, then in standby with the filter's hold switches open and
   ``cp`` and ``fd`` left to the detector, which holds them at ``vsense``.
   With the loop closed, v(x)/i = 1/(Y + G), where Y is the admittance of
   the replica node x and G the loop's transadmittance back into it. With
   ``vbp`` at ac ground (``Cbrk`` at 1 F) it is 1/Y, so the loop gain G/Y
   is the ratio of the two responses less one. While pumping ``fd`` is
   held, so the state of the FD flip-flops at the operating point does
   not reach the loop. The margin is the worst of the two modes and three
   voltages.

   The hold buffer follows ``vsense``, which is ``vctrl`` here. With the
   clocks static and only ``vctrl`` carrying an ac source, v(hold) is the
   follower's closed-loop response in each mode; its −3 dB frequency is
   the bandwidth and its largest gain the peaking, worst over the modes
   and voltages.

   The static phase comes from transients from the operating point, which
   already holds the replica loop at its balance. The pumps start at 4 ns,
   after the first reference edge, so the FD never starts from the
   flip-flops' power-up state, and ``div_q`` starts high, so Q2 is high as
   in lock from that edge on. One cycle settles, and the net charge into
   the held filter is taken over the next three whole cycles, from 12 ns
   after a reference edge, where no switch moves. At tt and 0.5 V this
   window read within about 0.1 fC (5 ps) of the cycles that followed in
   a 1 µs run. The window first began a cycle later, and at tt each of the
   nine transients gave the same charge within 0.7 aC (0.04 ps) from both
   starts, so the transients end 20 ns earlier (a copy of the bench at tt
   while designing). With ``signoff sim`` at tt the static phase went from
   27.3 to 27.0 ps. The saving, a sixth of each transient, was not
   measured apart from the load of the machine. The phase of the divided clocks is searched by secant from
   0 and 200 ps; the charge is linear in phase while the pulses last, so
   the second iteration lands on the zero, which is then solved from the
   two points nearest to it without a further run. At phase 0 the 50%
   points of the divided clocks at their sources line up with the
   reference, and ``div_q`` leads ``div_i`` by 5 ns.

   The net charge is ``integ()`` of the summed source currents read at
   the window's ends, because ``meas tran ... integ`` on the same vector
   read tens of fC off the trapezoidal sum in ngspice 45 (7.2). The bench
   runs at a reltol of 1e-4, since at 1e-3 the time step across the
   switching edges left up to 0.5 fC (25 ps) in a cycle's charge. It
   allows 400 Newton iterations for an operating point (7.4).

7.7 Ring bench stuck on a slow ring
   The bench widened a window with fewer than three rises threefold, up
   to eight times, so a ring near 10 MHz held it until the time-out. A
   window now grows to 4.5 periods at a floor of 100 MHz at most (45 ns).
   A point below the floor, measured or bounded by one rise more than its
   last window held, is written with the mark ``below`` and ends the
   sweep, and ``ring_post.py`` prints ``below_range_mhz`` and fails. With
   the netlist from before the diode at ss, 1.89 V and −40 °C the bench
   stopped at band 0 and 1.1 V after 73 s of CPU time, with
   ``below_range_mhz`` = 22.22.

7.8 Start-up bench
   ``benches/startup.spice`` starts the ring, loaded by the divider and the
   output buffer as in the ring bench, from the stopped state with the
   bias settled. Bands 0, 1 and 7 start at 0.5, 1.1 and 1.3 V, each from
   its own operating point, for 20 ns at a fixed step of 25 ps, and each
   frequency is taken over the rises of ``ck`` from 5 to 20 ns. A start
   with fewer than three rises there scores 0. The bench prints
   ``slowest_start_mhz``, the lowest of the nine. Its figures with the
   diode are listed in the following table (``signoff sim`` of the bench
   at each corner with ``--at vdd=1.71,1.89``, 19.2 CPU minutes for the
   ten runs). Before the diode it gave 0 at ``slow_cold`` and 1.89 V.

   ============  ===============  ===============
   Corner        1.71 V           1.89 V
   ============  ===============  ===============
   tt            479.3 MHz        544.0 MHz
   slow          379.0 MHz        424.1 MHz
   fast          626.0 MHz        719.8 MHz
   slow_cold     360.7 MHz        420.2 MHz
   fast_hot      651.2 MHz        725.1 MHz
   ============  ===============  ===============

   In every run the slowest start was band 7 at 0.5 V.

7.9 Start-up sweep
   ``benches/startup_sweep.py`` runs the start-up bench through ``signoff
   sim`` with every band at 0.5, 0.9 and 1.3 V, at ss, tt, ff, sf and fs,
   1.71 and 1.89 V, −40 and 125 °C, and at tt, 1.8 V and 27 °C, 504 starts
   in all. The ss conditions take high R and C and a wire factor of 1.15,
   the ff conditions low R and C and 0.85, and the others typical values
   and 1.0. A start runs in its proper mode if it reaches at least 100 MHz
   from 5 to 20 ns and keeps the ring's order against its neighbours,
   slower with each band and faster with each step of ``vctrl``, within 1%.
   The script writes every start to ``startups.csv`` and a summary to
   ``summary.md``.

   The run of 2026-12-21, on the work tree on top of 361ea59 with the
   diode in place, took 32.7 minutes of wall time with four jobs (111 CPU
   minutes). All 504 starts ran in their proper mode, and none was out of
   order. The slowest and fastest start of each condition are listed in
   the following table. The slowest was band 7 at 0.5 V and the fastest
   band 0 at 1.3 V in every condition.

   =======  =======  ========  =============  =============
   Process  VDD      Temp      Slowest start  Fastest start
   =======  =======  ========  =============  =============
   ss       1.71 V   −40 °C    361 MHz        1075 MHz
   ss       1.71 V   125 °C    379 MHz        1027 MHz
   ss       1.89 V   −40 °C    420 MHz        1224 MHz
   ss       1.89 V   125 °C    424 MHz        1130 MHz
   tt       1.71 V   −40 °C    468 MHz        1273 MHz
   tt       1.71 V   125 °C    490 MHz        1206 MHz
   tt       1.89 V   −40 °C    542 MHz        1437 MHz
   tt       1.89 V   125 °C    547 MHz        1322 MHz
   ff       1.71 V   −40 °C    626 MHz        1545 MHz
   ff       1.71 V   125 °C    651 MHz        1447 MHz
   ff       1.89 V   −40 °C    720 MHz        1734 MHz
   ff       1.89 V   125 °C    725 MHz        1582 MHz
   sf       1.71 V   −40 °C    456 MHz        1263 MHz
   sf       1.71 V   125 °C    500 MHz        1257 MHz
   sf       1.89 V   −40 °C    554 MHz        1486 MHz
   sf       1.89 V   125 °C    559 MHz        1380 MHz
   fs       1.71 V   −40 °C    462 MHz        1233 MHz
   fs       1.71 V   125 °C    487 MHz        1160 MHz
   fs       1.89 V   −40 °C    531 MHz        1381 MHz
   fs       1.89 V   125 °C    543 MHz        1272 MHz
   tt       1.80 V   27 °C     512 MHz        1325 MHz
   =======  =======  ========  =============  =============

   The sweep's grid does not hold the failing start. With the netlist from
   before the diode the same 504 starts also all ran in their proper mode
   (39.9 minutes with four jobs), within 0.1% of the run with the diode,
   because the false operating point appeared at 1.1 V only. Both
   netlists were therefore started once more with every band at 1.1 V at
   the 21 conditions (``--controls 1.1``, 168 starts each, 24 minutes with
   two jobs each). Before the diode all eight bands ran slow at ss, 1.89 V
   and −40 °C, with no edge in the window, and every other start was
   proper. With the diode all 168 were proper, the slowest being band 7 at
   448 MHz (ss, 1.71 V, −40 °C). The start-up bench starts each band at
   1.1 V first after its reset, as these runs did, and before the diode it
   gave 0 for bands 0, 1 and 7 at 1.1 V at ``slow_cold`` and 1.89 V.

   The grid of 0.5, 0.9 and 1.3 V does not reach the failing start of
   4.8: the same 504 starts on the netlist from before the diode were all
   proper as well. A second pass with every band at 1.1 V over the same 21
   conditions (``--controls 1.1``, 168 starts) found 8 slow starts before
   the diode, every band at ss, 1.89 V and −40 °C, and none after it.
   ``make startup-sweep`` runs both passes.

7.10 Stage times of the loop bench
   The loop bench of commit 361ea59 (``ab_before``) and the bench after the
   changes below (``ab_after``, with 8 run-in cycles and no release
   compensation, both described below) ran side by side at tt on the same
   netlists, so that both met the same load. The following table gives
   their stage times in CPU minutes, from the bench's ``cpu_*_minutes``
   figures and, for the run-in and window of ``ab_before``, which prints
   none for them, from the times of its files.

   =========================  =========  ========
   Stage                      Before     After
   =========================  =========  ========
   Block measurements         7.8        4.0
   Preset and step shift      7.0        4.8
   Settling run               4.7        4.2
   Run-in                     6.9        3.9
   Lock window                13.9       10.2
   Model run and figures      0.8        0.4
   Whole bench                41.1       27.5
   =========================  =========  ========

   Within the blocks, the ring decks took 2.4 minutes against 5.9, the pump
   deck 0.9 against 1.0, and the divider, filter and leakage decks 0.9
   against 1.1. The bench as it landed (5-cycle run-in, release
   compensation, half-length first preset run, 8-period fine restart and a
   window of 205.5 ns) was then run from the project's tree on the netlists
   of commit bd2e7ac (run ``tt1``, see the end of these notes).

   The same bench on the detector of 5.15 (run ``tt1``, commit 5c06d06,
   KLU in every deck, with every core of the machine busy) took 5.3 CPU
   minutes for its blocks, 5.7 for the preset, 11.9 for the settling run,
   4.5 for the run-in and 17.5 for the window, 44.9 in all. The settling
   run and the window hold the FD's twelve kit flip-flops and their clock
   buffer, which switch at every reference edge, and took 2.8 and 1.7
   times as long as with the old FD. The bench's budget of 25 CPU minutes
   a corner is therefore not met, and the stage that grew is the
   detector's logic, not the loop's length. In the clean-clone run of
   37f1dd6 the loop benches were still in their settling runs 45 minutes
   after they started, so the bench's time-out was raised from 60 to 90
   minutes of wall time. The detector-pump deck grew in the same way, from
   3.5 to 9.5 minutes at tt beside other runs while designing, and its
   mismatch samples passed the bench's 10-minute time-out in that run, so
   that time-out is now 30 minutes.

7.11 Preset, window and shared modules of the loop bench
   The first preset run lasts 16 periods from 20 ns and only trims, since
   the ring's start in the core runs some tenths of a percent off the block
   measurement (at tt 797.84 MHz at the close points' 800 MHz voltage, of
   which 0.14% is the ring's own settling after its start in the block
   deck and the rest the core). Each later run is the full 32 periods and
   can be accepted. At tt two runs were needed before and after.

   The window now ends 2.5 ns after its eleventh reference edge (205.5 ns
   against 223 ns), and a reference edge is paired with ``div_i`` when it
   comes at least 2 ns before the end of the run. The figures are taken on
   the same 11 reference edges as before, and the settling run and run-in,
   which end 3 ns before a reference edge, pair the same edges as before.

   The corner, the loop constants that both benches use (``F_REF``,
   ``T_REF``, ``DIVIDE``, ``F_OUT``), the bench error, the deck text of the
   core, the solver option and the ngspice runner are in
   ``bundl/core_deck.py``. The block measurements (ring, divider, pumps,
   filter, leakage and ``measure_blocks``) are in ``bundl/blocks.py``. The
   loop bench and the model bench each import these and neither imports
   the other.

7.12 Release sequence of the loop bench
   - The divider, the pumps and the hold switch were released on one
     reference edge while ``div_i`` and ``div_q`` are both high from reset,
     so UP and DN start together as in lock (5.4). One earlier edge sets the
     FD's flops to their locked state.
   - The settling run closes the hold switch from its start because its
     channel charge on C2 and C3 at the release is a kick that the model has
     no part for (5.9). Each run-in now does the same.
   - Each run-in checks that its first reference edge comes within half a
     ring period of where it was set, since a divider edge retimed one ring
     period away would start it 1.25 ns off (5.7).
   - The model's phase-step run takes the release delay as the first edge
     delay less the step, modulo 20 ns, so the release lands on a reference
     edge when that difference is a whole number of periods. It returns the
     reference edges from the first that has a ``div_i`` edge, and the first
     error is the step as the model sees it.

7.13 Pump sequence resting on Q3's race
   The pump stage of the block measurements drove a sequence written for
   the new FD of 5.15, with ``div_i`` changing 5 ns before the reference
   edge that raises Q2. On the old detector's circuit, where Q3 takes Q1
   as Q2 rises (5.6), that edge races Q1 against Q3. In the clean-clone
   run of a7f4d33 Q1 won at ``fast`` and at one more corner that the part
   of the report kept does not name, Q3 stayed low, and the model and
   loop benches stopped with "the FD sequence did not set Q3 high then
   low". 4302034 went back to the sequence that holds ``div_i`` through
   every edge that raises Q2, and the model bench at ``fast`` passed its
   pump stage on it.

   With the FD of 5.18 Q3 takes the inverse of Q1 at each edge while Q2
   is high, so the sign comes from ``div_i`` at the last in-window edge
   before each exit. ``div_i`` now falls at 10 ns, before the in-window
   edge at 25 ns, and rises at 123 ns, before the in-window edge at
   130 ns, so the FD pumps up from the exit at 90 ns and down from the
   exit at 150 ns. Every change of ``div_i`` and ``div_q`` is at least
   5 ns from a reference edge, and Q1 reaches Q3 one or more cycles after
   it was sampled, so no edge races. The PD's windows keep their levels.
   The model bench at the five corners, each also at 125 °C for the
   relock row, passed its pump stage everywhere, with Q3 above 1.70 V at
   110 ns and within 1 mV of ground at 170 ns, and met every row (a copy
   of the project with the FD of 5.18, ``signoff sim`` while designing).
   With that FD taken out again the sequence is back to the one above.
   The gated FD of 5.22 takes this sequence again, with ``fd_en``.

   ===========  =========  =========  ==========
   Corner       FD up      FD down    fd_delay
   ===========  =========  =========  ==========
   tt           80.3 µA    80.5 µA    789 ps
   slow         64.2 µA    64.1 µA    1033 ps
   fast         100.7 µA   101.3 µA   658 ps
   slow_cold    68.5 µA    68.4 µA    1385 ps
   fast_hot     84.2 µA    84.5 µA    706 ps
   ===========  =========  =========  ==========

   Its worst figures were a phase margin of 57.6° (``slow_cold``), a
   bandwidth of 1.54 to 2.20 MHz, a relock error of 63.9 ps (``slow`` at
   125 °C) and a cold lock of 9.52 µs (``slow_cold``).

7.14 Pump-match bench
   The detector fault with DN drawn at seven units of eight was aimed at
   ``static_phase``, which reruns the twenty mismatch samples of the
   detector-pump bench, about two CPU minutes each. The pump bench runs
   only the pump stage of the block measurements and prints the worst
   mismatch of UP and DN over the filter at 0.5, 0.9 and 1.3 V. Its row,
   ``pump_match``, holds it to 1.2%, the share that the static phase
   budget of the architecture gives to systematic mismatch (60 ps over a
   5 ns pulse). Run at tt while designing, it took 0.97 CPU minutes and
   gave 0.23%; with the fault applied to a copy it gave 13.2%. The pump
   stages of model and loop bench runs while designing gave 0.10 to
   0.36% at tt, slow and fast, each also at 125 °C.

7.15 Method and time of the pull-in bench
   The pull-in bench (``bundl/pullin_bench.py``) is a command bench of its
   own configuration, ``benches/pullin.toml``, which includes the
   project's configuration and adds the bench with no row. It takes the
   corner's header, netlist and folder from ``signoff sim`` as the loop
   bench does, and shares the block decks of ``bundl/blocks.py``. The
   configuration is outside ``signoff/``, so CI, which runs every
   configuration there, does not run it.

   The bench measures only what the comparison needs: the ring curves,
   divider, pump and filter decks, two at a time. The hold leakage is not
   measured and the model takes zero for it, because the model applies it
   only while ``hold`` is high, which here is the 39 ns before the
   release. No open-loop preset of the whole core runs, since the fitted
   ring is fitted to the model's own curve.

   The reference rises every 20 ns from 20 ns in both, and the divider,
   pumps and hold switch are released 1 ns before the edge at 40 ns. The
   two transistor runs go side by side at 100 ps steps and reltol 1e-4,
   as the settling run. The model runs through a top level of its own
   around ``model_bench``, built by the bench, which prints ``q2``, the
   FD pump, its sign and ``vctrl`` at every falling reference edge. A
   detector whose Q3 is clocked by Q2 (the old FD) gets the flip-flop
   ``.ic`` of 5.17, and one whose Q3 follows Q1 at every edge gets none,
   as its state comes from the edges before the release as in the model.
   The figures are printed as ``name = number`` with the side as a
   suffix, together with one letter a cycle for each run (``.`` for
   ``q2`` high, ``o`` for ``q2`` low without the FD, ``U`` and ``D`` for
   the FD's sign), and each cycle is saved in ``pullin_below.txt`` and
   ``pullin_above.txt``.

   ===========================  ===========  ============  ============  ===================
   Part, CPU minutes            Old FD       Kit-cell FD   FD of 5.18    Earlier draft
   ===========================  ===========  ============  ============  ===================
   Block decks                  3.5          4.2           3.5           10.0 to 10.6
   Transistor run, below        11.9         39.4          25.6          38 to 42 a side
   Transistor run, above        12.1         38.7          24.5          (300 to 400 cycles)
   Model build                  0.6          0.6           0.6           0.6
   Model runs                   0.003 each   0.003 each    0.003 each    below 0.01
   Whole bench                  28.1         82.8          54.2          about 50 a side
   ===========================  ===========  ============  ============  ===================

   Both transistor runs took 300 cycles. ``run3`` took 14.7 minutes of
   wall time (2.6 for the blocks and 12.1 for the two transistor runs side
   by side), the kit-cell FD 41.7 (2.2 and 39.5) and the FD of 5.18 27.8
   (``make pullin`` on a fresh clone of b905d00), each with other runs on
   the machine. The FD of 5.18 makes each cycle of the transistor run
   about twice as long as the old FD.

   The earlier draft of the bench ran each side as a bench of its own, one
   after the other, and spent its time in three places. Its detector had
   the drawn FD, whose twelve kit flip-flops and clock buffer make each
   cycle of the transistor run about 3.2 times as long (38.7 against 12.1
   CPU minutes for 300 cycles above in the runs here, and 41.5 in the
   draft's run from 1.5% above). It measured every
   block, with both leakage runs, and ran the loop bench's open-loop
   preset of the whole transistor core at 50 steps a cycle, 10.0 to 10.6
   CPU minutes together, and it did both again for each side.

   The bench's block decks bind it to the detector's FD through the pump
   sequence of 7.13. The first run on the kit-cell FD (``run_newfd``)
   stopped in the pump deck on the old FD's sequence.

7.16 Pump deck at slow and 1.3 V
   In the clean-clone run of 27f9525 the pump bench at ``slow`` ran out of
   its 10 minutes and the model bench at ``slow`` and 125 °C out of its 15,
   with every core busy. In the model bench's log the pump deck's
   transients at 0.5 and 0.9 V kept 1104 and 1138 time points, and the one
   at 1.3 V 6223, and that deck took 11.7 minutes of the bench. The loop
   bench at ``slow``, whose time-out is 90 minutes, spent 14.6 CPU minutes
   on its block measurements against 3.7 to 4.8 at the other corners. The
   time-outs of both benches are now 30 minutes. Run again side by side
   at ``slow`` while designing, the pump bench took 8.4 CPU minutes
   (0.35% of mismatch) and the model bench 11.2 and 12.1 CPU minutes of
   block measurements (relock 64.1 ps at 125 °C), 13 minutes of wall
   time in all.

   The cause is the stopped ring in the deck. The 1.3 V transient at
   ``slow`` was run alone from the loop bench's files of that run
   (signoff's start-up file, SPARSE, every node saved). It took 8 min
   43 s of CPU for 6223 time points, about 4900 of them after the
   reference edge at 150 ns, at steps near 6 ps. The nodes that moved in
   every step were the ring's control source ``csrc`` and the inner node
   of its ``res_xhigh_po`` resistor, which changed direction 3806 times
   with an amplitude under 0.4 mV. Nothing there can oscillate: ``csrc``
   joins the control transistor's source, the resistor and the clamp
   diode, with no loop, and its time constant is tens of picoseconds
   against the deck's 200 ps step. The trapezoidal rule rings on such a
   node, and its error estimate then holds the step down. The same run
   with ``method=gear`` took 14 s for 1164 points, but a loop bench run
   at all five corners with gear and KLU in this deck stalled at
   ``fast_hot``, where the 1.3 V pass kept 8923 points and took 14.7 CPU
   minutes (gear on SPARSE 24 s, trap on KLU 21 s, trap on SPARSE 26 s,
   each alone). Which solver and method ring depends on the corner.

   The ring is in the deck only to load ``ib_ring``, and at DC only its
   reference diode (``nfet_01v8_lvt``, W = 2 µm, L = 1 µm) draws that
   current. The deck now holds that diode in place of the ring, as the
   ring decks hold stand-ins for the detector's bias inputs. With it the
   whole deck kept 1090 to 1104 points at every voltage at ``slow`` and
   ``fast_hot``, and took 23 and 24 s on KLU with trap (30 and 29 s on
   SPARSE). Its currents at ``slow`` agree with the deck that holds the
   ring within 0.003% (``pd_up`` 15.865 µA at 0.5 V in both), and its FD
   delays move by up to 40 ps, the interpolation between points 0.2 ns
   apart. The pump bench no longer lists the ring among its cells, and
   it took 0.33 to 0.38 CPU minutes at each of the five corners
   (``signoff sim`` while designing), against 8.4 at ``slow`` before.

7.17 Sign-off time
   The clean-clone run of ``.ci/run`` on c3e3689 passed in 45.7 minutes
   of wall time. The pytest suite took 52 s, the ``bundl``
   configuration's spec checks 2139 s and its faults 544 s, and the
   ``detector`` configuration, started beside it, took 826 s for its spec
   checks. The loop bench took 20.4 to 23.5 CPU minutes a corner. At tt
   its stages took 3.6 (blocks), 3.4 (preset and step shift), 2.8
   (settling run), 2.3 (run-in), 9.3 (window) and 0.5 (model) minutes,
   against 3.9, 4.5, 4.3, 3.1, 12.7 and 0.5 in the clean-clone run of
   27f9525, from KLU on every transient deck and the pump deck of 7.16.

   The run's timeline shows where the rest went. signoff starts the runs
   of a configuration in the order of its rows, so the five ring runs and
   three loop runs took the eight slots at the start. Beside the
   ``detector`` configuration the ring runs took 9 to 12 minutes of wall
   time, so the last two loop runs started at 10 minutes and ended at 32.5
   and 34.6, the end of the spec checks. The faults then reran the model
   bench at five corners two at a time (three waves of about 3.2
   minutes), with most cores idle. ``make test`` now runs the pytest suite
   beside the ``bundl`` configuration and starts the others when its
   faults start, or when it ends if it has none.

   The clean-clone run of 76ee2c1, with that schedule, passed in 38.7
   minutes and gave the same figures. The spec checks took 1594 s with
   the pytest suite (63 s) beside them, the faults 717 s, and the
   ``detector`` configuration's spec checks 403 s beside the faults. The
   ring runs took 3.5 to 4 minutes, the last two loop runs started at 3.5
   and ended at 23.1, and the loop bench took 18.9 to 20.9 CPU minutes a corner (tt 20.5:
   blocks 2.6, preset 2.7, settling run 2.3, run-in 2.4, window 10.0 and
   model 0.5).

7.18 Last secant of the phase search
   The detector-pump bench finds the zero of the net charge a cycle by a
   secant from 0 and 200 ps and one more through the third point. That
   last secant used the nearer of the first two points, and at
   ``slow_cold`` and 1.3 V the third point fell 1.1 ps from the second,
   where the charge (2e-17 C) barely resolves the slope. The landed
   detector read +197 ps there, near its true zero by chance, and the FD
   of 5.19 read -489 ps against a zero of 203 ps. The last secant now runs
   through the first point on the other side of zero, so the answer lies
   between two measured points, or through the farther point where both
   lie on one side. Run at ``slow_cold`` on the schematic with no mismatch
   while designing, it gave the same 197.2 ps at 1.3 V, -13.9 ps at 0.5 V
   and -36.5 ps at 0.9 V.

7.19 Operating points of the detector-pump bench
   From ngspice's default start Newton's method failed within its 400
   iterations at nearly every operating point of the detector-pump
   bench, and dynamic gmin stepping took over: in 28 of the 28 analyses
   at tt, 25 at ``slow_cold`` and 13 at ``fast_hot`` in the runs of
   1bd3ef0 in 7.20, each about 1.6 s and 1100 iterations at
   ``slow_cold``. With ``pump_en`` low the standby switches tie the held
   ``cp`` and ``fd`` to the hold buffer, and at ``slow_cold`` the UP
   stack rests near vdd behind its HVT switches (``uh`` at 1.32 V with
   the filter at 0.9 V, against 0.96 V at tt). Gmin stepping is where an
   xhigh_po resistor's body expression overflowed in one mismatch sample
   (7.4), and where one ``slow_cold`` sample of an earlier 20-sample run
   was voided the same way.

   The bench now gives 29 analog nets of the detector a starting solution
   (``.nodeset``): the ``slow_cold`` solution without mismatch, fitted by
   a quadratic in the filter voltage through 0.5, 0.9 and 1.3 V. The
   filter voltage is a parameter that the control section sets with
   ``alterparam`` and ``reset``, so the start follows it. ``rn`` is left
   free, because with it sample 17 at ``slow_cold`` and 1.3 V, where
   mismatch had moved it from 0.68 to 0.53 V, still needed gmin stepping
   in the first 20-sample run. Design-time decks of the operating points
   alone (the bench's circuit at 0.5, 0.9 and 1.3 V, without mismatch and
   with the seeds of samples 1 to 20) converged by Newton's method in 30
   to 52 iterations at tt, ``slow_cold`` and ``fast_hot``, 189 points
   with no gmin stepping, and at ``slow`` with the seeds tried. At
   ``fast`` (1.89 V, −40 °C) they do not: there Newton's method also
   needs the states inside the kit flip-flops, whose net names follow the
   extraction, so gmin stepping still runs there, as before. No row runs
   mismatch samples at ``fast``.

   Several starts failed first. Values from tt needed gmin stepping at
   ``slow_cold``, lines in the filter voltage at 0.5 and 1.3 V, and the
   0.9 V solution moved to the other voltages at 0.5 V. A dc sweep of the
   filter voltage, to carry each solution to the next voltage, needed
   gmin stepping at six of its eight steps and took 11 s, and a transient
   from zero had not settled the replica node after 3 µs. With KLU,
   Newton's method failed from the same start at every point at
   ``slow_cold``, although its charges agreed with SPARSE's within 1e-5,
   so the deck stays on SPARSE 1.3. A nodeset on a net that the detector
   no longer has draws a warning from ngspice and is ignored.

   The start also fixes the state of the flip-flops at the operating
   point, which gmin stepping had left to chance. At tt and 0.5 V Q2 now
   starts high instead of low, and the charge at phase 0 moved from 1.235
   to 1.199 fC (1.8 ps), because the cycles after the start still settle
   (7.20). The pumps still start after the first reference edge.

7.20 Phase search of the detector-pump bench
   The bench found the zero of the net charge a cycle with three
   transients at each filter voltage (7.18), nine a run beside its twelve
   .ac runs, and took 98 to 120 s of analysis a run without mismatch
   here, and about 4 CPU minutes a run in the clean-clone run of 55ec9b5
   (architecture, section 5). Sweeps of its transient over the phase
   (design-time decks from the runs of 1bd3ef0) showed that the charge is
   not linear to a picosecond near the phase where the UP and DN edges
   meet. At ``fast_hot`` and 0.9 V its slope over steps of 50 ps ran from
   13.6 to 30.7 aC/ps between −150 and +150 ps and from 18 to 21 aC/ps
   outside, and at ``slow_cold`` and 0.9 V over steps of 25 ps from 5.4
   to 24.7 aC/ps between 0 and 250 ps. A line through 0 and 200 ps put
   the zero at −143.8 ps at ``fast_hot`` and 0.9 V, where the sweep gave
   −85.9 ps, and at −71.2 ps at tt and 1.3 V, where the search gives
   −50.1 ps. The last secant ran through the first point whenever that
   lay on the other side of zero (7.18), so it spanned 19 to 144 ps here,
   and at ``fast_hot`` and 0.9 V the bench read −97.8 ps against −92.3 ps
   from the sweep with its skew.

   The charge itself is good to about 0.1 fC at a reltol of 1e-4. At
   ``slow_cold`` and 0.9 V the three-cycle charge read −96.0, −97.4,
   +16.5, +131.0 and +237.3 aC from 140 to 160 ps in steps of 5 ps, and
   at a reltol of 1e-5 −68.0, +24.6, +134.4, +229.7 and +328.5 aC, a zero
   at 143.7 ps against about 149 ps. Any change of the phase points thus
   moves an answer by a few ps. The cycles in the window also still
   settle. At ``fast_hot``, 0.9 V and −90 ps a 1 µs run read +0.40,
   +0.05, −0.16 and −0.27 fC in the first four cycles after the pumps
   start, −0.34 fC in the sixth and −0.145 fC after fifty, and the
   window's mean of cycles two to four, −0.128 fC, lies within 0.02 fC
   (0.9 ps) of the settled charge there. The reltol and window rules of
   7.6 are kept.

   The search now starts each voltage at the zero of the voltage before
   (0 ps at 0.5 V) and steps by the nominal 20 µA, then by secant through
   the nearest measured points on either side of zero, or through the
   last two while all lie on one side. A secant below 5 µA, which the
   noise gives for points a few ps apart, yields to the nominal slope.
   The zero stands once it lies within 10 ps of a measured point and
   within 2 ns, where both pulses last. A search that has not ended after
   six transients prints no figure, so its row fails. The offset adds the
   skew measured at the nearest point, as before. One source now holds
   ``cp``, ``fd`` and ``vctrl``, so its current is the net charge, and
   the replica and hold-buffer figures moved to the hold bench (7.21).

   The following table compares the offsets without mismatch (``signoff
   sim signoff/detector.toml pdcp --corner C --samples 0``, before on
   1bd3ef0 and after on 864b55a), with the transients each search took.

   ===========  ======  =========  =========  ===========
   Corner       Filter  Before     After      Transients
   ===========  ======  =========  =========  ===========
   tt           0.5 V   −67.2 ps   −65.0 ps   3, 2
   tt           0.9 V   −18.0 ps   −16.8 ps   3, 3
   tt           1.3 V   −56.3 ps   −56.0 ps   3, 3
   slow_cold    0.5 V   −61.4 ps   −62.4 ps   3, 2
   slow_cold    0.9 V   138.5 ps   140.4 ps   3, 3
   slow_cold    1.3 V   113.5 ps   115.1 ps   3, 2
   fast_hot     0.5 V   −85.5 ps   −84.4 ps   3, 2
   fast_hot     0.9 V   −97.8 ps   −91.7 ps   3, 2
   fast_hot     1.3 V   −100.7 ps  −98.2 ps   3, 2
   ===========  ======  =========  =========  ===========

   Eight of the nine agree within 3 ps, and the differences come from the
   flip-flops' start (1.8 ps at tt and 0.5 V, 7.19), from the noise when
   the points move, and from the old last secant across the bend. The 6.1 ps
   at ``fast_hot`` and 0.9 V is the last: the new search ends on
   points 11 ps apart and reads 0.6 ps from the sweep.

   Run side by side at ``slow_cold`` without mismatch, on a machine
   loaded to about 7.6, the bench of 1bd3ef0 took 188.6 s of analysis
   (3.2 CPU minutes for the ``signoff sim`` process) and this one 62.7 s
   (1.2 minutes). Alone, at a load of about 3.5, it took 67.4, 64.4 and
   50.6 s of analysis at tt, ``slow_cold`` and ``fast_hot`` (77, 74 and
   58 s for the process), against 116.4, 120.3 and 98.1 s before. The
   analysis times are the sum of the three that the log prints, one for
   each filter voltage, because ``reset`` restarts the count.

   With the 20 mismatch samples at ``slow_cold`` (``signoff sim
   signoff/detector.toml pdcp --corner slow_cold --out build/sc20 -j 2``
   on 864b55a) no operating point needed gmin stepping and no sample was
   voided. The searches took 6 to 9 transients and 57 to 106 s of
   analysis a sample, two at a time at a load of 7 to 9. The following
   table gives each sample's offsets.

   ======  ==========  ==========  ==========  ==========  ==========
   Sample  0.5 V       0.9 V       1.3 V       Figure      Transients
   ======  ==========  ==========  ==========  ==========  ==========
   1       78.8 ps     78.2 ps     145.7 ps    145.7 ps    6
   2       −173.0 ps   125.1 ps    −155.5 ps   173.0 ps    6
   3       −136.1 ps   137.7 ps    −51.4 ps    137.7 ps    8
   4       −48.4 ps    65.7 ps     109.1 ps    109.1 ps    9
   5       −49.2 ps    212.6 ps    272.3 ps    272.3 ps    8
   6       35.5 ps     90.3 ps     221.8 ps    221.8 ps    9
   7       −246.9 ps   82.7 ps     −82.3 ps    246.9 ps    7
   8       −142.2 ps   66.4 ps     73.4 ps     142.2 ps    6
   9       −139.6 ps   −138.3 ps   −262.6 ps   262.6 ps    6
   10      −51.4 ps    211.8 ps    115.9 ps    211.8 ps    8
   11      −119.7 ps   −88.0 ps    −141.7 ps   141.7 ps    8
   12      −33.4 ps    83.4 ps     132.3 ps    132.3 ps    7
   13      −25.0 ps    234.2 ps    100.2 ps    234.2 ps    9
   14      −12.1 ps    174.0 ps    299.2 ps    299.2 ps    8
   15      −189.8 ps   60.1 ps     −51.5 ps    189.8 ps    9
   16      116.4 ps    196.5 ps    324.0 ps    324.0 ps    6
   17      −199.0 ps   −60.9 ps    −102.9 ps   199.0 ps    8
   18      75.3 ps     146.0 ps    299.2 ps    299.2 ps    7
   19      −194.9 ps   142.6 ps    133.1 ps    194.9 ps    6
   20      −141.0 ps   215.2 ps    51.7 ps     215.2 ps    7
   ======  ==========  ==========  ==========  ==========  ==========

   Sample 16 misses the 300 ps of ``static_phase_low_supply`` at 1.3 V.
   A sweep of that sample there (300 to 345 ps in steps of 15 ps) puts
   the zero at 328.4 ps, 321.7 ps with its skew, against 324.0 ps from
   the search. The bench of 1bd3ef0 read 313.8 ps for that sample (a
   design-time deck with its seed), and 184.4 ps at 0.9 V against
   196.5 ps now: its last secant ran through
   the first point whenever that lay on the other side of zero, here
   from 0 to 356 ps.

7.21 Hold bench
   The replica loop's and the hold buffer's .ac runs left the
   detector-pump bench for ``benches/hold.spice``, bench ``hold`` of the
   loop's configuration, so the detector's configuration runs the static
   phase alone. Its rows ``replica_margin``, ``hold_bandwidth`` and
   ``hold_peaking`` read ``hold.replica_pm_deg``, ``hold.hold_bw_mhz`` and
   ``hold.hold_peak_db``. The deck is the old .ac part, with the clocks
   held at their levels before a reference edge, pumping and in standby
   at 0.5, 0.9 and 1.3 V, and with a starting solution as in 7.19 from
   its own ``slow_cold`` runs, in which the nets that pumping and
   standby rest differently follow a mode parameter. Its operating points
   needed no gmin stepping at tt, ``slow``, ``slow_cold`` and
   ``fast_hot``, and still do at ``fast``.

   The following table gives its figures from ``signoff sim
   signoff/bundl.toml hold --corner C`` on 864b55a, with the CPU time of
   that process, extraction included.

   ===========  ==============  ==============  ============  ======
   Corner       Replica margin  Hold bandwidth  Hold peaking  CPU
   ===========  ==============  ==============  ============  ======
   tt           72.78°          36.49 MHz       0.129 dB      26 s
   slow         75.30°          26.42 MHz       0.118 dB      27 s
   fast         70.30°          51.38 MHz       0.269 dB      93 s
   slow_cold    76.76°          26.33 MHz       0.046 dB      21 s
   fast_hot     80.76°          44.40 MHz       0.773 dB      26 s
   ===========  ==============  ==============  ============  ======

   The detector-pump bench of 1bd3ef0 in the same configuration
   (``--samples 0``) gave 72.77°, 36.49 MHz and 0.129 dB at tt and
   76.76°, 26.33 MHz and 0.047 dB at ``slow_cold``, in 126 and 135 s of
   CPU. The worst are 70.3° at ``fast``, 26.3 MHz at ``slow_cold`` and
   0.77 dB at ``fast_hot``, as in the clean-clone run of 55ec9b5.

7.22 make lock without the detector's layout
   ``make lock`` built the netlists but not the detector's layout, which
   every loop run simulates, so on a fresh clone the loop bench stopped at
   once ("there is no file build/layout/detector.gds") and the plot step
   then failed with a traceback on the missing ``settle.raw``. The target
   and both of its runs now depend on the netlists and the layout. Each
   run writes to its own folder, removed first, and once both have ended
   the target fails with the bench's name and the end of its log where a
   run wrote no figures (``spec/values.csv``) or not the file its plot
   reads (``ring_table.txt`` or ``settle.raw``), before any plot is made.
   ``tests/test_make_lock.py`` checks on a copy of the tree that the dry
   run lists the schematic and layout steps before the benches, and that
   a stand-in ``signoff`` that prints no figures, or writes no
   ``settle.raw``, fails the target with that message and no traceback.
   ``make lock`` itself was not run.

7.23 Pending row of a row that was met
   The clean-clone run of ``.ci/run`` on e3205f9 failed the ``detector``
   configuration although both of its rows were met (``static_phase``
   273.8 ps at tt, ``static_phase_low_supply`` 295.9 ps at ``fast_hot``,
   sample 13), because ``signoff/pending`` still listed
   ``static_phase_low_supply`` from a design-time run of 20 samples at
   ``slow_cold`` on the detector before its FD was gated (324.0 ps, 7.20).
   signoff fails a pending row under which nothing fails. The row was
   taken out of ``signoff/pending``, and the run was stopped in the
   ``bundl`` configuration's faults and made again.

7.24 Filter steps and quadrature of the detector-pump bench
   The bench now reads the static phase at 0.5 to 1.3 V in steps of
   0.1 V and reports the worst, since at ``slow_cold`` the offset peaked
   between the old points (5.23). div_q's fall follows div_i's rise by
   the divider's own quadrature at the run's corner and sample: the
   divider's schematic, on its own 800 MHz clock and loaded like the
   detector's inputs, runs once before the search with the detector's
   sources held still, and the time from div_i's first rise after reset
   to div_q's next fall places div_q for every phase. It read 4.58 ns at
   ``slow_cold``, 4.75 ns at tt and 4.81 ns at ``fast_hot``. The
   detector's own configuration has no divider cell, so ``make netlists``
   writes ``build/xschem/divider_cell.spice``, the divider's netlist as a
   subcircuit, and that configuration includes it.

   To keep the run short each transient ends at 75 ns and the charge is
   read over two cycles instead of three (for tt sample 14 at 0.5 V,
   with div_q at 5 ns and outside signoff's start-up file, the two read
   162.0 and 157.7 ps), and each voltage steps by the
   last slope found. The clean-clone run of 8781ec3 also let a zero that
   points on both sides bracketed stand within 25 ps of the nearest
   point, not 10 ps. Rerun at ``slow_cold`` without mismatch, that saved
   one transient of 23 and moved the figures by up to 4.9 ps (374.3
   against 379.3 ps at 1.1 V), so the 10 ps bound is back. Left in the
   deck, the stopped divider's
   clock still set time points at each of its edges, which more than
   doubled the time steps of a transient (1983 accepted at ``slow_cold``,
   against 803 with no period in the clock and 781 with no divider), so
   the clock is left with no period for the search. A run took 2.9 CPU
   minutes at ``fast_hot``, and 3.4 at tt and about 5 at ``slow_cold``
   with a longer divider run before the search, against about 1.2 with
   three voltages.

8 Logic
-------

8.1 Park released during a pending standby
   With standby requested during the search, ``park`` fell for one cycle
   between lock and the standby entry, because the acquisition state
   released it on the edge that qualified lock. ``park`` is now released in
   the locked state, and only when neither standby nor a recalibration
   starts in that cycle.

8.2 Verilator build without a timescale
   The logic has no timescale and the model has 1 ns/1 fs, and without
   ``--timescale`` the bench ran 10 CPU minutes with no output. Every build
   that mixes them passes ``--timescale 1ns/1fs``.

8.3 Lock at the wrong frequency without the count
   With the count check removed from lock, the loop qualified lock with a
   12 MHz reference at a false balance of the detector, which is the case
   of review finding R5.

8.4 Acquisition that failed for good
   With automatic recalibration on, a search that ended in a long pull-in
   ran the 256-cycle acquisition timer out and set ``cal_fail`` at once, so
   the logic stopped until a register write. A time-out after a search or
   a band override now starts a new recalibration, up to three in a row,
   and only the fourth time-out sets ``cal_fail``. The count restarts when
   lock is qualified and on every recalibration that is not a retry. Under
   the band override a recalibration applies the override code again, so a
   code that cannot lock fails after three retries. A time-out after
   standby still starts a search that is not counted, and with automatic
   recalibration off every time-out sets ``cal_fail`` at once, as before.
   The cases ``retry_search``, ``retry_count_reset``, ``retry_override``
   and ``override_timeout`` show this (run ``step7``). Around the landed
   logic ``retry_search`` saw one acquisition before ``cal_fail`` where it
   needs four (run ``landed_rtl``).

8.5 Ring and band moved by the edge after reset
   With ``rst_n`` falling 0.1 ns before a reference edge, ``park`` rose at
   once but the ring was gated and the band moved from 3 to 4 at that
   edge, because the sequencer's flops clear at once and the retiming flops
   of the analog controls loaded their reset values at the first edge. The
   controls now keep their state at the first edge after the reset and load
   the reset values at the second, through one flop without reset
   (``reset_seen``) that records that the reset was already seen at the
   edge before. They hold for between one and two reference cycles,
   whatever the phase of ``rst_n``. Around the landed logic the new cases
   measured a move 0.15 ns after ``rst_n`` fell (``reset_before_edge``) and
   19.95 ns after (``reset_after_edge``), and all ten points of
   ``reset_random`` moved within 1.65 to 15.65 ns. With the change none
   moved within 20 ns.

8.6 Unknown at power-up from the flop without reset
   ``reset_seen`` powers up unknown, and a hold coded as a load only when
   the flag is known to be set kept the controls unknown up to the second
   edge, which gave 80 unknown bits in the Icarus reset test. The hold is
   coded as a keep when the flag is known to be clear, so an unknown flag
   loads the reset values at the first edge, as the landed logic did, and
   the reset test reads 0 unknown bits. In silicon the flag powers up at
   random, so at power-up the controls may keep their power-up state until
   the second reference edge with ``rst_n`` low instead of the first. No
   arrangement of flops can tell a reset asserted at power-up from one
   asserted just before the first edge, because the only difference lies in
   flops without reset.

8.7 Lock over a parked output
   With an override written or standby requested during the search, lock
   was raised for a cycle when the loop qualified it, with ``clk_out``
   still parked, and the lock pin had always led the fall of ``park`` by two
   cycles, because ``park`` was retimed and lock was not. Lock is now raised
   in the same cycle as the park release, and neither while a
   recalibration, override or standby request is pending (register writes
   of that cycle included). The lock pin is retimed with ``park``, so the
   two pins move on the same edge. A request pending at lock is taken from
   the locked state with the output still parked. The bench has a new
   monitor that flags lock and park high together. Around the landed logic
   it fired in 18 of the 25 landed cases, and ``override_in_search`` locked
   first on band 3 with the override at 4.

8.8 Lock qualification from the window just ended
   Retiming lock delays its pin by one cycle. Lock is now qualified from
   the count of a window that ends in the same cycle, instead of from the
   registered count of the cycle after. This removes that cycle where a
   pull-in waits for the second window (128 cycles, the most common value
   over the sweeps) and uses the freshest count. A lock in the first
   window reads one cycle later than before (cold start at tt 93 cycles
   against 92).

8.9 Pull-in sweeps
   Each corner's parameters run 17 cold starts with the reference from
   −1000 to +1000 ppm of 50 MHz in 125 ppm steps, and 10 cold starts after
   a reset 3 to 183 cycles into the band search, with automatic
   recalibration on. Each prints its pull-in from the first pump enable to
   lock, and the bench prints the worst as ``worst_pullin_cycles``. A case
   fails if lock does not come in its first acquisition, if ``lol`` or
   ``cal_fail`` is set, or if lock is not held for 300 cycles. With the
   landed model (run ``step7``, the same figures through signoff in
   ``sim``) 5 of the 135 sweep cases failed, each locking only after one
   retry, and 25 of the 142 pull-ins exceed 128 cycles. The following
   table gives the worst pull-ins in reference cycles for each corner.

   =========  ===============  ============  ===================  ======
   Corner     Sweep worst      Sweep > 128   Reset-point worst    Missed
   =========  ===============  ============  ===================  ======
   tt         203              3 of 17       192                  0
   slow       212              3 of 17       90                   0
   fast       196              5 of 17       591 (one retry)      1
   slow_cold  192              2 of 17       128                  0
   fast_hot   659 (one retry)  3 of 17       659 (one retry)      4
   =========  ===============  ============  ===================  ======

   In ``ref_stop_low`` the recalibration after the reference returned
   ended on band 3 and the acquisition ran out with ``vctrl`` swinging
   between 0.57 and 1.01 V and Q2 low in 5 to 15 of every 16 cycles, the
   limit cycle of review finding A1. Whether the restart meets the limit
   cycle depends on the ring's phase at that moment: the case passed around
   the landed logic, where the reference stops one cycle earlier against
   the ring, and fails with this logic.

   With the FD of 5.15 in the model, the logic bench through ``signoff
   sim`` on commit bd2e7ac passed all 167 cases, and the worst pull-in
   was 100 cycles (``search_reset_slow_cold_9``). The following table
   gives the worst pull-in in reference cycles for each corner's
   parameters in that run.

   =========  ============  ===================
   Corner     Sweep worst   Reset-point worst
   =========  ============  ===================
   tt         90            87
   slow       98            92
   fast       90            82
   slow_cold  99            100
   fast_hot   91            81
   =========  ============  ===================

   ``ref_stop_low`` passed in that run as well.

8.10 Reference step while locked
   A first form of ``retry_count_reset`` stepped the reference from 50 to
   100 MHz while locked. The loop followed the step for about 45 cycles
   before the count window flagged the loss, because the FD aliases at the
   second harmonic, and the monitors saw a live ``clk_out`` above 840 MHz.
   The case now requests a recalibration and moves the reference once
   ``park`` is high.

8.11 Pumps on in reset with the reference stopped
   The reference-loss watch runs on ``div_i`` and was reset by the
   synchronized reset, which ``rst_n`` clears at once. With the reference
   stopped, ``rst_n`` therefore cleared the loss flag while the retimed
   controls, which move only on reference edges, still held the pumps on.
   The PD pumped on frozen inputs until the watch counted eight quiet
   ``div_i`` cycles again, and in the logic bench case
   ``reset_ref_stopped`` ``vctrl`` moved 185 mV. The watch's reset is now a
   flop on the reference clock, so ``rst_n`` reaches it only at a reference
   edge, and with the reference stopped the flag stays set with the pumps
   off and ``clk_out`` parked. The case checks ``pump_en``, ``park`` and
   ``lock`` every 5 ns for 2 µs of reset with the reference stopped and
   ``vctrl`` within 2 mV over the last 1.5 µs, then restores the reference
   and releases reset; it passed with a pull-in of 81 cycles, and the
   logic bench passed all 168 cases (``signoff sim``, rtl bench, while
   designing).

8.12 Slip register and dwell count in the logic
   The rule that bounds the FD (5.15) was written into the model, again as
   XSPICE gates into the behavioural detector, and drawn three times into
   the transistor detector, so each copy could drift from the others. It
   is now ``bundl_fd_gate``, instantiated in ``bundl_ctrl`` (``q1`` in,
   ``fd_en`` out, ``q3`` read). The model has an input ``fd_en``, an output
   ``q1`` and the detector's retiming flop, and its FD pump runs while the
   pumps are on, Q2 is low and the retimed ``fd_en`` is high. The model
   bench builds the same module beside the model, and the cold-start bench
   takes it through ``bundl_ctrl``. The gate samples on the falling
   reference edge and holds the registers in the following table.

   ============  ====  =====================================================
   Register      Bits  Contents
   ============  ====  =====================================================
   ``armed``     4     Q2 high with the pumps on at the sample before, for
                       the last four samples
   ``pump_last`` 1     ``pump_en`` at the last sample
   ``toward``    1     the first sample outside lay beside the side Q3 names
   ``dwell``     3     samples in a row beside the exit side, past the exit
   ``fd_en``     1     the output
   ============  ====  =====================================================

   Each sample decides the next reference cycle, because the detector
   retimes ``fd_en`` on the rising edge. With ``fd_en`` low in lock, the
   gate can raise it only from a sample with Q2 low, so the first cycle of
   a slip cannot pump. A register read together with the present sample,
   as the model read its own, gives that slip three FD cycles. The gate
   reads it before the present sample enters, so the FD pumps in the
   second to fifth cycles of a slip instead of the first to fourth. The
   dwell pulse keeps its timing, every eighth sample beside the exit side,
   the first in the slip's tenth cycle. Yosys maps the gate to ten flops
   clocked on the falling edge with an asynchronous reset.

   A burst now starts only when the first sample outside the window lies
   beside the side that Q3 names (Q1 the inverse of Q3). The logic bench
   has two cases, ``ref_step_late`` and ``ref_step_early``, that step the
   reference's phase by 7 ns in lock, later and earlier, with automatic
   recalibration off. Each counts the model's FD cycles against the offset
   of ``div_i`` on its reference edge and fails on any that pumps up with
   ``div_i`` ahead or down with it behind. At tt the model locks with
   ``div_i`` 2 ps late, so Q3 holds up. Around the model of 1bd3ef0 with
   the two cases added (run while designing), ``ref_step_late`` pumped up
   for four cycles against a lead of +7.0 to +6.4 ns, and the ring reached
   840.6 MHz with ``clk_out`` live. With the gate it takes no FD cycle and
   relocks 69 cycles after the lock fell.

   ``ref_step_early`` still fails, on the bench's live-ring monitor. The
   phase lands 7 ns late beside the early side, where a slip of a slow ring
   lands, so the gate gives a burst of the right sign (three cycles up,
   until the phase comes back). The ring overshoots, the phase leaves again
   by the late side and takes four cycles down, and ``div_i`` shows the
   ring at 844.8 MHz with ``clk_out`` live, where the monitor allows 840.
   The landed FD reached 842.7 MHz in the same case. With the FD pump held
   off in a copy of the model, both steps relock in 68 and 69 cycles with
   no overshoot, so the burst, not the PD, carries the ring past 840 MHz.
   Over the corners' parameters the early step reaches 841.6 MHz at
   ``slow``, 851.1 at ``fast`` and 845.1 at ``fast_hot``, and at
   ``slow_cold``, where the model locks with Q3 low, the late step bursts
   down first and no case passes 840 MHz. The quadrant samples cannot tell
   such a step from a slip, so the case is kept and stays missed.

   The logic bench through ``signoff sim signoff/bundl.toml rtl`` on commit
   bf2a5aa (37 s of wall time) ran 170 cases with one failure,
   ``ref_step_early``, and the reset test read 0 unknown bits of 36, with
   ``fd_en`` among them. The worst pull-in was 103 cycles
   (``search_reset_slow_cold_9``, 100 before). The following table gives
   the worst pull-ins in reference cycles for each corner's parameters.

   =========  ============  ===================  ==========
   Corner     Sweep worst   Reset-point worst    Cold start
   =========  ============  ===================  ==========
   tt         90            87                   81
   slow       102           103                  94
   fast       91            82                   81
   slow_cold  102           103                  101
   fast_hot   91            81                   73
   =========  ============  ===================  ==========

   Against the landed model in the same bench, 81 of the 143 pull-ins are
   unchanged and 62 are 1 to 6 cycles longer, because every burst starts a
   cycle later in its slip. The planted fault ``logic_park_wait``, applied
   to a copy of bf2a5aa, missed ``override_park``, ``retry_override`` and
   ``override_timeout`` on the park monitors, besides ``ref_step_early``.

8.13 FD gate in the pull-in bench
   The pull-in bench's transistor run now holds the logic's FD gate,
   co-simulated through ``d_cosim`` as in 6.7 and compiled by the bench
   into its folder. The gate drives ``fd_en`` through 200 Ω, and the
   detector is instantiated with the cell's new port list in a flat core
   beside the fitted ring, with the settling run's wire loads. The FD's
   cycles are taken from the charge that a zero-volt source between the
   detector's ``fd`` and the filter carries from one reference rise to the
   next: a cycle pumps above 0.4 pC (a quarter of 80 µA for 20 ns), up when
   the charge is positive. This needs no node inside the detector. The
   starts are 1.5% and 4% below and above 800 MHz at tt and 4% at
   ``slow`` and ``fast``. The configuration variables ``starts``,
   ``cycles`` and ``detector`` of ``benches/pullin.toml`` pick other
   starts, a shorter run, or ``detector_behav`` as a stand-in for the cell.

   With ``detector_behav`` in place of the cell (commit c27e7e6, one start
   4% below at tt, 100 cycles, ``signoff sim benches/pullin.toml pullin
   --corner tt -D starts=-4 -D cycles=100 -D detector=detector_behav``),
   the stand-in and the model both took two slips, the first from the
   release with no FD cycle, and four FD cycles up, in cycles 23 to 26
   against 24 to 27. The whole bench took 1.5 CPU minutes.

   Before the drawn detector with ``fd_en`` and ``q1`` came in, a copy of
   that deck held the extracted detector of 1bd3ef0 (the FD that pumps in
   every cycle of a slip) behind a wrapper with the new ports, ``fd_en``
   unused and ``q1`` held low, for 300 cycles from 4% below at tt. The
   reader counted 73 FD cycles in 8 bursts, one in every cycle with ``q2``
   low, as that FD pumps, and lock at cycle 226. The pull-in deck had left
   ``num_threads`` to ngspice, and that copy took 28.7 CPU minutes on
   several threads and 16.9 on one. The deck now sets one thread, as the
   block decks do.

   On the drawn detector of the merged branch (commit c27e7e6, ``signoff
   sim benches/pullin.toml pullin --corner tt -D starts=-4 -D cycles=300
   -j 1 --out build/pullin_tt``) the transistors follow the model, as the
   following table shows. Every figure is counted as the logic counts, at
   the falling reference edge.

   ===========================  ============  =====
   Figure, 4% below at tt       Transistors   Model
   ===========================  ============  =====
   Slips                        2             2
   FD cycles, all up            4             4
   First and last FD cycle      22 and 25     24 and 27
   Cycles with ``q2`` low       18            15
   ``q2`` high from cycle       30            28
   Lock, cycles                 125           129
   ===========================  ============  =====

   The first slip begins at the release and gets no FD cycle in either.
   The transistor run took 31.1 CPU minutes and the whole bench 32.6 (32.0
   minutes of wall time), with the machine's load near seven. An earlier
   run of the same deck at a lower load took 21.7 CPU minutes, but its
   gate started unknown (6.8). ``make pullin`` runs eight such starts, two
   at a time at each corner, about three to four CPU hours, and its bench
   time-out is 120 minutes a corner.

8.14 Pull-in on transistors with the gate, against the model
   ``make pullin``'s starts were run one at a time, each as ``signoff sim
   benches/pullin.toml pullin --corner C -D starts=S`` with 300 reference
   cycles, on a fresh clone of c03ccd6 (seven starts), and tt 4% below on
   c27e7e6, whose deck is the same. Each transistor run took 23.2 to 31.1
   CPU minutes, and each start's whole bench about 2 more, four to six of
   them side by side with other work on the machine, so the eight starts
   of ``make pullin`` take about four CPU hours. The figures are in the following table.
   Slips and FD cycles are counted as the logic counts them, and the
   settled cycle is the first from which the phase stays in the lock band
   with Q2 high for the rest of the hold.

   ========  =======  =====================  =====================
   Corner    Start    Transistors            Model
                      slips, FD, settled     slips, FD, settled
   ========  =======  =====================  =====================
   tt        −4%      2, 4 up, 125           2, 4 up, 129
   tt        −1.5%    1, 1 down, 153         1, none, 45
   tt        +1.5%    1, 1 down, 89          1, 1 down, 95
   tt        +4%      2, 1 down, 133         2, 4 down, 140
   slow      −4%      2, 6 up, 172           2, 4 up, 49
   slow      +4%      2, 5 down, 140         2, 5 down, 130
   fast      −4%      2, 4 up, 133           1, none, 119
   fast      +4%      1, 1 down, 112         1, none, 112
   ========  =======  =====================  =====================

   Four starts meet the goal of the model within ten cycles of the
   transistors (tt 4% below and 1.5% above, ``slow`` 4% above, ``fast``
   4% above), and five of the transistor runs settle later than the 128
   cycles of the pull-in row, at most 172 cycles. At tt from 1.5% below the transistor FD
   pumped one cycle down, against the frequency error, in the last cycle
   before the phase came back into the window, where the model pumped
   none. From 4% above it pumped one FD cycle against the model's four,
   and at ``slow`` from 4% below six against four. The waveforms of
   ``fd_en``, Q2 and Q3 of the first two starts, read afterwards, show
   that the gate asked for every FD cycle the transistors pumped. From
   1.5% below, Q2 was high for the two cycles after the divider's
   release and low from the third to the twentieth, Q3 was low (down)
   throughout, and ``fd_en`` rose once, in the nineteenth cycle, as a
   dwell pulse with Q3's sign. That slip began with the pumps, so it got
   no burst, but the dwell count still ran. From 4% above, the second slip's
   burst was cut to one cycle because Q2 came back high after two
   samples, where the model's slip lasted long enough for four. So the
   detector follows the gate, and the model and the transistors part in
   the phase's path outside the window and in Q3's sign at the release.
   The ``slow`` start was not read. The comparison stays open
   (``pullin_agreement``). The last three starts ran beside a clean-clone
   CI run at the lowest priority.

9 Model
-------

9.1 Simulator behaviour
   Verilator folds ``$realtime * 1e-9`` to zero, so the model copies the
   time into a real variable first. A ``fork``/``join_any`` on every
   wake-up cost a hundred times the run time, so the model waits on a
   level. Icarus reads ``"\r"`` as a plain ``r`` and mishandles ``case`` on
   strings, so the parameter reader uses byte codes and ``if`` chains.

9.2 Sparse solver and model build
   Every transient deck of the two benches was first given ``.options klu``.
   The filter deck (operating point and AC) stays on the default solver,
   and a noise deck must not use KLU. Run one after the other, twice each,
   the pump, close-point and divider decks took 54 to 57, 22 and 23 to 24
   CPU seconds with KLU against 61, 21 to 25 and 26 to 28 without. The
   lock window took 10.2 CPU minutes against 13.9 in the side-by-side runs
   (its points fell from 35 819 to 34 379 with the shorter window), and
   the settling run 4.2 against 4.7.

   The loop model and its benches are now built at -O0 (``OPT_FAST``,
   ``OPT_SLOW`` and ``OPT_GLOBAL`` as well as ``-CFLAGS``). The build of
   ``model_bench`` took 37 CPU seconds against 55, and a relock run 1.4 s
   against 0.4 s, with the same output to the last digit.

   KLU later stalled in the clean-clone run of commit 5c06d06: the pump
   deck at ``slow`` ran over 20 CPU minutes in its 1.3 V pass, where the
   same deck on SPARSE 1.3 finished in under two (a copy of the deck with
   signoff's start-up file, while designing). Every deck that holds the
   detector (pumps, leakage, preset, restarts, settling run, run-in and
   window) is therefore back on SPARSE, and KLU stays only on the ring and
   divider decks, which ran with it at every corner in that run.

   That stall came from the stopped ring in the pump deck (7.16), which
   made SPARSE ring as well in a later run. With the ring replaced there
   by its reference diode, every transient deck of the two benches is on
   KLU again. The detector-pump bench stays
   on SPARSE. Its deck at tt, taken from a clean-clone run, ran in 89.5 s
   with KLU and 98 s without, in two design-time runs at different loads,
   and moved the static phase from 26.99 to 27.23 ps. That gain is too
   small to risk a stall on a deck that runs 25 times in each of two
   configurations.

10 Detector layout
------------------

10.1 Terminal order of the stacked MIM
   ``CXS`` (m3_2) is drawn over ``CX`` (m3_1) and shares its metal4 plate,
   which is the top plate of ``CX`` on ``x`` and so the bottom plate of
   ``CXS``. The schematic had ``CXS`` with its top plate on ``x``, which no
   stacked drawing can match, since LVS keeps a MIM's plates apart. Its two
   labels were swapped, so ``fd`` is on metal3 and metal5 and ``x`` sits
   between them. The model is a plain capacitor, so no simulation changed.

10.2 Extraction beside Magic's full DRC
   In one Magic session (8.3.629), setting the DRC style ``drc(full)``
   before extracting made the extracted netlist leave out the four
   ``nfet_03v3_nvt`` input devices and the ``res_xhigh_po`` resistors,
   found while each part of the cell was checked on its own. The layout
   script writes only the GDS and runs no DRC, and signoff extracts and
   checks it in sessions of its own.

10.3 Resistor class and shorted dummies in a bare netgen run
   Magic extracts a 0.35 µm ``res_xhigh_po`` as the fixed-width class
   ``sky130_fd_pr__res_xhigh_po_0p35``, and netgen with the kit's set-up
   alone neither equates it with the schematic's ``res_xhigh_po`` nor drops
   dummy fingers whose terminals are all on one rail. Both made a bare
   netgen run of a part fail. signoff's own LVS matched the drawn cell
   with both, so the schematic keeps ``res_xhigh_po`` and the source arrays
   keep their end dummies. The OTA's input pairs and loads end in dummy
   poly on field instead.

10.4 Kit-cell row of the gated FD
   The row of kit cells in ``det_dig`` was full at 47 µm. The wider
   ``edfxtp_1`` and ``dfxbp_1``, the ``nor3b_1``, the retiming
   ``dfxtp_1``, the ``q1`` buffer and two more taps need 16.1 µm more, and
   the FD pump's controls leave the cell's right edge into a channel that
   cannot move. The row therefore starts 16.1 µm further left, over free
   space beside the buffer columns, and ends where it ended, so the
   right-hand pins keep their places. The three ``q`` buffers sit at its
   left end beside their ports, the supply straps and pads moved to the new
   left edge, the top supply rails reach it, and ``fd_en`` (channel below)
   and ``q1`` (channel above) join the ports on that edge. ``signoff run
   signoff/detector.toml --only drc,lvs`` passed both checks on c09a6fa,
   with 275 devices matched. The planted UP drain fault moved from line
   775 to 801 of the script, and in a copy with it applied LVS failed with
   the drains of ``MUP``, ``MRP`` and ``MPD`` off ``sp``, ``rp`` and ``vbp``.
