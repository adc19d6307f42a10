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

3 Second round: the output stage after the first cut
====================================================

The first cut measured 248 to 349 mV of ripple and 143 to 178 mV of undershoot, so the plan's output stage, sense path and simulation budget were revised and read again against the specification. The table below keeps each finding of that reading with its failing case, severity, fix and the bench or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - At tt and 10 mA the first cut's linear current ran 0.18 to 4.46 mA, its output conductance was 13 to 16 mS, the sink never conducted and the pass gate followed vout at 0.68 V/V, for 288 mV of ripple at 3.05 MHz.
     - high
     - A 10 mm pass and 3 mm sink, each with its 1:200 replica, a standing current set by a servo in the amplifier, and current-buffer coupling of both gates through the amplifier's common-gate devices.
     - ``ripple`` at every corner and in mismatch; project rows ``standing_current``, ``standing_current_switching`` (``class_ab_gout``), ``coupling_pass``, ``coupling_sink`` (``ota_coupling``)
   * - 11
     - The sense and decision path was 15 to 20 ns late: the comparator resolved a slowly falling in_n in 17 ns, and the conveyor's x lagged vout by 28 mV at 8 V/us.
     - high
     - A loop-free conveyor whose common-gate device follows y through a matched diode, and a comparator that mirrors both inputs into a cross-coupled pair on internal nodes.
     - project rows ``comparator_delay`` (``comparator_trip``), ``conveyor_tracking`` and ``conveyor_gain`` (``conveyor_gain``), ``switch_delay`` (``power_stage_loads``)
   * - 12
     - At ss, -20 C and 1.6 V the amplifier's tail kept 0.18 V against a saturation voltage of 0.20 V.
     - medium
     - The tail is mirrored from a local quarter-density diode and the input pair runs at 2 x 40 uA. The sink-gate pair later left saturation at ff and 85 C (design notes 2.6) and now has its own current-sink diode and cascode line; the least margin is 67.5 mV at ff_hot and 15 mA (``signoff sim`` of ``ota_headroom`` at the three corners).
     - project row ``amplifier_headroom`` (``ota_headroom`` at every corner)
   * - 13
     - With the delay the first cut's blocks really have (about 11 ns) and k = 1.2, the ripple reaches 42 mV at ff_hot.
     - high
     - Coupling and delay are budgeted block by block; see findings 10 and 11.
     - ``ripple`` at ff_hot; the delay rows of finding 11
   * - 14
     - The revised efficiency budget added up wrongly and missed the doubled switching frequency.
     - medium
     - The standing current is capped at 1.5 mA at every corner by the servo's clamp.
     - ``efficiency`` at every corner; project row ``standing_current`` at 10 mA
   * - 15
     - At 6 MHz the first cut's run list grows from 41 to about 70 minutes of CI before the core and faults are added.
     - medium
     - Benches are retimed to the servo's settling, project rows share the locked rows' runs, and each bench's CPU time is recorded. The 1 ns step cap is gone: the time-step collapse was traced to Newton steps across the comparator pair's fold (design notes 1.39), and only the short switching decks and the start-up deck cap their step, at 100 ps. CI still misses its aim: the rehearsal of commit 3c8d9c0 took 112 minutes of wall time on 8 cores.
     - CI wall time of ``.ci/run``; the CPU table of the README
   * - 16
     - The inner loops of the coupled gates were never shown, and at 15 mA with the common-gate pole near 20 MHz the pass loop has about 33 degrees.
     - medium
     - Each inner loop is measured by double injection at its common-gate device's source.
     - project rows ``inner_loop_pass_margin`` and ``inner_loop_sink_margin`` at 0, 2 and 15 mA, every corner
   * - 17
     - A standing current that falls to zero at no load puts the output pole near 2 MHz at ff_hot and leaves about 33 degrees.
     - medium
     - The servo keeps a floor of about 0.2 mA at no load.
     - ``loop_phase_margin`` at 0 mA at ff_hot; project row ``standing_current`` at 0 mA
   * - 18
     - The first cut's output offset had about 19 mV sigma, so 3 sigma exceeded 48 mV although the 8 fixed samples passed.
     - medium
     - The input pair is wider and runs at 40 uA per side, and the folding sinks are strong-inversion L = 1 um devices fed from a filtered replica; the folding cascodes are matched (design notes 1.40); the ``linear_offset`` bench gives 6.95 mV sigma over 8 samples at tt in the rehearsal of commit 3c8d9c0.
     - project row ``output_offset_sigma`` (``linear_offset``, 8 samples, sigma); ``vout_mean_mismatch``

4 Third round: the simulation budget after the new output stage
===============================================================

After the new output stage and the drawn core, CI took 86 to 112 minutes on 8 cores, and the model, its fault and the flow were still to come. The plan's simulation budget was revised and read again. The table below keeps each finding with its failing case, severity, fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - After the retiming the whole-circuit runs hold about 240 us of switching. At 20,000 time points a microsecond and 3.5 ms a point that is about 16,800 CPU seconds, and about 19,000 with the block benches, against 12,000 for the whole of CI.
     - high
     - The configuration keeps ngspice's default ``chgtol`` and ``trtol``, the comparator's decision nodes carry 40 fF each, the switching decks cap their step at 0.5 ns, and the steady-state benches drive ``release`` from a source (design notes 1.44): 4,379 to 5,867 points a microsecond, 26 to 31 % of before. With ngspice's default ``reltol`` and KLU, and step-control loads on the power stage's armed latch, detector output and stack nodes (design notes 1.47), 2,799 to 3,391 points a microsecond, and the transistor rows and the core took about 6,300 CPU seconds against 8,000 in the rehearsal of 15c1daa.
     - total CPU of ``.ci/run`` and the README's per-bench table; ``ripple.points_per_us`` at every corner
   * - 20
     - The model bench adds a 10 mA transistor run and a characterisation at each corner, and its circuit fault reruns a row at every corner, about 4,000 to 5,000 CPU seconds that the budget did not hold.
     - high
     - The transistor rows and the core are budgeted at 8,000 of the 12,000 CPU seconds. The whole ``.ci/run``, model bench, faults and flow included, took 7,325 CPU seconds and 16.9 minutes in the rehearsal of 15c1daa.
     - total CPU of ``.ci/run`` once the model and flow are in
   * - 21
     - At ss_cold's 4.69 MHz the sixth ``ctrl`` edge after a 1 us window's start comes 1.07 to 1.28 us in, so the ripple and efficiency measures would fail depending on phase, and a peak-to-peak over 4.7 cycles under-samples the row at most risk.
     - high
     - Windows of 1 us are used for means only. The ripple window is 2 us, and the switching frequency and efficiency are taken over eight whole periods from the window's start.
     - ``ripple`` and ``efficiency`` at ss_cold
   * - 22
     - Idle time costs little, and the servo settles more slowly as the load falls, so a shorter or later no-load window would read a decaying ring lower and close ``noload_settle`` with no design change.
     - medium
     - Only switching plateaus are shortened, to 3.5 us of settling and their window, from the ``servo_step`` bench run per load and corner (``make servo``, settling 1.56 to 3.43 us, design notes 1.45). The no-load plateau, its pulse and windows, the quiescent window and the AC settles keep their times.
     - ``make servo``; ``quiescent``; ``noload_settle`` on the unchanged window of ``regulation``
   * - 23
     - ``release`` rises at about 3.5 us and the output last enters the band at 2.3 to 4.1 us, so a start-up bench that ends a few microseconds after that entry stops about 3.5 us after release, and with ``release`` from a source elsewhere no run would show the whole circuit with its sequencer carrying the load.
     - medium
     - The start-up bench runs to 13.5 us, 10 us after ``release`` rises at 3.50 us, and the efficiency bench keeps the d_cosim sequencer at every corner.
     - ``startup`` and ``efficiency`` at every corner
