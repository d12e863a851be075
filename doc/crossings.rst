..
   ----------------------------------------------------------------------
   crossings.rst    Block benches at the crossings of the ranges
   ----------------------------------------------------------------------

BUNDL block benches at the crossings
====================================

1 Corners
---------

The sign-off corners pair the slow process with high resistance and
capacitance and the fast process with low. The crossings below take the
passives against the transistors and the fast process hot at the highest
supply. They are corners of ``benches/crossings.toml``, which adds them to
the sign-off configuration, and ``make crossings`` runs the ring bench and
the detector-pump bench at them once, with no mismatch. They are not part
of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
     - wire
   * - ``ss_low_rc``
     - ss
     - 1.71 V
     - 125 °C
     - low R and C
     - 0.85
   * - ``ff_high_rc``
     - ff
     - 1.89 V
     - −40 °C
     - high R and C
     - 1.15
   * - ``ff_hot``
     - ff
     - 1.89 V
     - 125 °C
     - low R and C
     - 0.85

2 Results
---------

Every block met its rows at every crossing, so nothing was mended for them.
The ring figures come from ``make crossings`` (run folder
``build/crossings``). The detector-pump figures come from the same bench
run again after the detector's hold buffer, replica capacitor and replica
amplifier changed and after the hold buffer's first stage became a folded
cascode (design notes, sections 5.10, 5.11, 5.13 and 5.14), with ``signoff
sim benches/crossings.toml pdcp --corner ss_low_rc,ff_high_rc,ff_hot
--samples 0`` (folder ``build/crossings_pdcp3``), on the detector of the
commit that brought the folded cascode. Both are schematic figures, the
ring's of 2026-12-20 and the detector-pump bench's of 2026-12-21. The first
detector-pump run at the crossings took the fixed gmin ladder for its
operating points and found no unity-gain crossing of the replica loop at
``ff_high_rc`` and 0.5 V, which led to the option now in the bench (design
notes, section 7.4).

The following table gives the ring bench's figures at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cover margin (MHz)
     - Overlap (%)
     - Band and vctrl at 800 MHz
     - Kvco there (MHz/V)
     - Lowest, highest ring frequency (MHz)
   * - ``ss_low_rc``
     - 18.7
     - 56.2
     - 3 at 0.836 V
     - 293
     - 556, 1293
   * - ``ff_high_rc``
     - 55.9
     - 51.4
     - 3 at 0.911 V
     - 450
     - 476, 1549
   * - ``ff_hot``
     - 35.0
     - 59.7
     - 7 at 0.860 V
     - 304
     - 722, 1722

The gain at the lock point spans ×0.81 to ×1.25 of the nominal
360 MHz/V, inside the window of ×0.70 to ×1.58 that keeps the loop's
bandwidth and margin. ``ss_low_rc`` has the least cover margin, because its
band tunes only ×1.25 over 0.5 to 1.3 V.

The following table gives the detector-pump bench's figures at the
crossings, without mismatch, from the schematic runs named above, when the
bench read three voltages and also held the replica loop and the hold
buffer. The margin, the bandwidth and the peaking are the worst of the
pumping and standby modes and of the three voltages.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase offset at 0.5, 0.9, 1.3 V (ps)
     - Worst offset (ps)
     - Replica loop margin (°)
     - Replica loop unity gain (MHz)
     - Hold buffer bandwidth (MHz), peaking (dB)
   * - ``ss_low_rc``
     - −0.7, 13.2, −14.6
     - 14.6
     - 69.8
     - 0.42
     - 48.7, 0.8
   * - ``ff_high_rc``
     - −25.0, −37.6, −33.6
     - 37.6
     - 75.9
     - 0.32
     - 30.0, 0.0
   * - ``ff_hot``
     - −21.4, −66.5, −74.3
     - 74.3
     - 79.4
     - 0.25
     - 52.3, 0.6

The detector-pump bench now reads 0.5 to 1.3 V in steps of 0.1 V with
div_q placed by the divider's own quadrature (design notes, section 7.24).
Run on the extracted detector with the transistor bias and filter,
without mismatch (``signoff sim benches/crossings.toml pdcp --corner
ss_low_rc,ff_high_rc,ff_hot --samples 0``, folder ``build/crossings_pdcp``,
with the bench of 8781ec3), it gave the following figures. The row's
300 ps holds at the three crossings; at ``slow_cold`` it does not (design
notes, section 5.23).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Quadrature (ns)
     - Worst offset (ps)
     - At
   * - ``ss_low_rc``
     - 4.67
     - 76.7
     - 1.3 V
   * - ``ff_high_rc``
     - 4.81
     - 85.8
     - 0.5 V
   * - ``ff_hot``
     - 4.84
     - 103.9
     - 1.0 V
