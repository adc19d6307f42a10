=============
Design review
=============

1 Findings on the plan
======================

The plan was read against the specification before design work. The table below keeps each finding with its failing case, its severity, the fix taken and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With the larger beta on the diode-connected pair the comparator's positive-feedback gain is 0.25, so it has one trip point at 5 uA and switches near 20 MHz at 10 mA.
     - high
     - The cross-coupled pair carries twice the beta of the diode pair, for trip points of 10 uA rising and 2.5 uA falling.
     - ``comparator_trip`` (both trip points), ``ripple`` (fsw_mhz)
   * - 2
     - A vin-referenced diode mirrored 1:250 to the pass carries 0.44 uA at no load, which puts the pass-gate pole inside the loop.
     - high
     - The pass gate is the output of a folded-cascode amplifier with a Miller capacitor from vout, so no mirror sits between the amplifier and the pass and the pass-gate node is the dominant pole.
     - ``loop`` at 0, 2 and 15 mA at every corner
   * - 3
     - Ripple and undershoot are set by the linear stage's output conductance, not by the 500 pF, and reach about 0.2 V with a pass in moderate inversion.
     - high
     - Open in the first cut. The Miller capacitor couples the pass gate to vout, but the output conductance at the switching frequency is still far below 50 mS (design notes 2.1). Ripple and undershoot stay pending with their figures.
     - ``ripple`` at every corner and in mismatch, ``step``, ``class_ab_gout``
   * - 4
     - The efficiency budget was taken at 5 MHz without the standing current and Miller charge, and understated the losses.
     - medium
     - Budget recomputed at 7 MHz with gate charge and standing current.
     - ``efficiency`` at every corner
   * - 5
     - A fixed 2 ns dead time turns the low-side switch on while lx is still high at 3 mA, and the zero-current detector trips at once; idle entry rings at about 10.7 MHz.
     - medium
     - The low-side switch waits for lx below ground with a fixed longest wait, the detector is blanked after turn-on and biased only while the switch is on, and a damping switch ties lx to vout in idle.
     - ``power_stage_loads`` at 1.8, 3 and 15 mA, ``quiescent``, ``profile``
   * - 6
     - Hold with both switches forced off under 15 mA clamps lx at -0.6 V and dips the output by 0.3 to 0.4 V.
     - medium
     - Hold keeps the PMOS switch off and leaves the low-side switch under the zero-current detector.
     - ``power_stage_loads`` (enable low at 15 mA)
   * - 7
     - Benches that start with inductor current need ``uic``, the sequencer's hold drains a preset current, a settling time taken at the first entry reads zero, and a step from 1 mA starts inside the comparator's hysteresis band.
     - medium
     - Whole-circuit runs start from their operating point with no inductor current and ``hold = 0``; the startup bench takes the last entry into the band; the step bench starts idle at 0.3 mA.
     - ``startup``, ``step``, ``soft_start_tb``
   * - 8
     - The CPU budget missed the quiescent run and the fault reruns, and 200 separate pass units would multiply the device count.
     - medium
     - Main pass and sink are single kit instances; each deck prints its CPU time.
     - CI wall time of ``.ci/run``
   * - 9
     - The level shifter's worst crossing (ss, -20 C, vin 2.0 V, logic 1.08 V) was never run.
     - low
     - Run once with the block bench.
     - ``level_shifter_levels`` at ss_cold with vdd = 2.0

2 Cases from the second reading
===============================

The cases below were found by reading the plan. Each was checked on the first cut as stated.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 20

   * - No.
     - Case
     - Result
     - Covered by
   * - 1
     - The ripple budget overstates output conductance, and an extra output capacitor lengthens the lag between inductor current and sensed current.
     - Holds for the plan. No extra capacitor is placed. Ripple stays pending.
     - ``ripple``
   * - 2
     - The plan's pass-gate pole was miscalculated, and a 1:60 mirror would leave no loop gain at 100 kHz.
     - Holds for the plan. The folded-cascode driver of finding 2 replaces the mirror.
     - ``loop``, ``psrr``
   * - 3
     - No row checks that the switch stays off during the soft-start hold.
     - Holds. The startup bench prints the lowest PMOS switch gate drive during the hold, held by the project's row ``startup_hold_gate``.
     - ``startup``
   * - 4
     - An oscillation at no load passes every row.
     - Holds. The regulation bench disturbs the no-load plateau and prints the peak-to-peak output at its end, held by the project's row ``noload_settle``.
     - ``regulation``
