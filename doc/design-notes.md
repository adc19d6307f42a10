# Design notes

## 1 Failures met during design

Each entry below names the failure, its cause and the fix.

### 1.1 Miller capacitor around a non-inverting second stage

The first amplifier drove both output gates through current-mode drivers (o1 up raised the pass current and lowered the sink current). The second stage was therefore non-inverting, and the Miller capacitor from vout to o1 closed a positive local loop. The operating point converged to a metastable solution at 1.2 V, but a 1 mA load step in `lin_tr` (a scratch transient at tt) ran vout to the rails. The loop gain showed +90 degrees of phase at 1 kHz.

Moving the capacitor to the diode side of the mirror (d1) gave the right sign but left a flat loop gain near -8 dB from 1 to 10 MHz and a 4 MHz large-signal oscillation after a 1 mA step, because the capacitor current saturated the 2.5 uA input pair. The fix was to make the second stage inverting: o1 now drives the pass gate through a PMOS source follower and the sink gate through an NMOS source follower, and the Miller capacitor returns from vout to o1 as usual. The amplifier input that carries fb moved to the diode side of the mirror to keep the overall sign.

### 1.2 Gate coupling capacitors and the loop

Coupling capacitors of three times the gate capacitance from vout to each output gate (30 pF on the pass, 3 pF on the sink) cut the phase margin at no load from 48 to 22 degrees in the scratch loop run at tt, because the source followers hold the gates firmly below a few megahertz. They were removed from the first cut. The output conductance at the switching frequency therefore comes from the loop alone, which is the main reason the ripple row is still open.

### 1.3 Sequencer count compare

The count compared equal to `hold_cycles`. When the pin changed downward during a count that had already passed it, the sequencer never released until the counter wrapped. The self-checking bench found it with a random change of `hold_cycles`. The compare is now greater-or-equal.

### 1.4 Release register on the first synchroniser stage

The first cut of the release register sampled the first synchroniser stage, so that release fell within two cycles of en falling. That stage can be metastable. The register now samples the second stage, and release falls on the third clock edge after en falls.

### 1.5 Pass-gate drive at 1.6 V

The first amplifier drove the pass gate through a PMOS source follower. At ss, -20 C and 1.6 V the follower's shift left the pass only 0.8 V of drive, and the scratch loop run pinned o1 at its lower rail with vout at 1.106 V for a 1 mA load and collapsed at 15 mA. The amplifier was rebuilt as a folded cascode whose output is the pass gate itself, so the drive reaches vin less 0.2 V. The same run then held vout within 2 mV from 0 to 15 mA at all three corners, with at least 52 degrees of phase margin.

### 1.6 Operating point of the whole circuit

The operating point of the whole circuit failed in ngspice's gmin and source stepping, and its transient fallback either stopped on "timestep too small" or left nodes at NaN. The power stage's sample-and-hold node is floating in DC, and a bisection showed the failure only with the comparator driving the power stage's request gate. A 1 Gohm shunt on every node (`rshunt=1e9`) with a larger DC iteration limit (`itl1=1000`) made the operating point converge directly at all three corners, and both are set for every simulation in the configuration. A 100 Mohm shunt also converged, but in the scratch loop run at tt it moved vout from 1.2008 V to 1.2090 V, where 1 Gohm moves it to 1.2016 V.

### 1.7 Supply resonance

The 200 pF input decoupling capacitor rang with the bench's 1 nH supply wire near 360 MHz, and the ring held ngspice's time step near 0.3 ns between switch edges. A 2 ohm rppd resistor in series with the capacitor damps it. A 2 us run at tt with switching took 27 s of CPU instead of 49 s.

### 1.8 Operating point with the power stage

Even with the shunt, the operating point of any circuit that contains the power stage together with the regulator stayed fragile: it converged at some corners and supplies and not at others, and small changes elsewhere moved the result. Removing any one section of the power stage made it converge, so no single device is at fault. Ideal reference and load sinks were replaced by sinks that fade out below a few hundred millivolts, which did not help, and node sets for every logic node of the power stage did not help either. Whole-circuit transients therefore start from a power-up (vin ramped from 0 in 1 us, `uic`) instead of an operating point. The AC benches (`psrr`, `loop`) still need an operating point with the power stage held idle, and it does not converge, so both rows stay pending. Without the power stage the same fixture gives 11.4 dB of rejection at 100 kHz and 53 to 89 degrees of phase margin at tt.

### 1.9 Time step collapse at the comparator's turn-off

Transients stopped with "timestep too small" (reported at the supply node) every time the comparator turned off. The last accepted point showed the decision node in_p falling by 100 to 170 mV over a 3 to 5 ns step, after which no smaller step converged. A 30 fF wire load on in_p alone did not cure it. Capping the largest time step at 1 ns did, in the ripple, regulation, efficiency, step and startup benches at tt.

### 1.10 Sink drive of the class-AB stage

A hand estimate showed that a single NMOS follower from the pass gate to the sink gate would leave a standing current of several milliamperes at ff, 85 C and 2.0 V, because the two gate-source drops then overlap. The sink gate therefore sits two gate-source drops below the pass gate, so the sink only conducts once the pass is nearly off. By the same estimate it never conducts at ss, -20 C and 1.6 V, and the stage is then class A with its 50 uA minimum load. Neither version has a bench of its own yet. The plan's adaptive standing current, which would replace this drive, is not built.

## 2 Attempts at missed rows

### 2.1 Ripple and undershoot

Both rows are set by the output conductance of the linear stage above the loop band, because the comparator trips on the linear current, which only moves as vout moves.

| Attempt | Change | Result |
|---|---|---|
| 1 | First cut: folded-cascode amplifier, 10 pF Miller capacitor from vout to the pass gate, 10 uA tail | 250 mV peak to peak at 10 mA, inductor current 5.5 to 10 mA, near 1.7 MHz (scratch run of the ripple load at tt) |
| 2 | 30 pF Miller capacitor with a 30 uA tail, to couple the pass gate more tightly to vout at the same loop bandwidth | about 200 mV peak to peak, inductor current 5.5 to 10.4 mA (same scratch run) |

The `class_ab_gout` block bench gives the linear stage's own output conductance at 5 MHz as 7.8, 12.3 and 19.1 mS at 0.5, 1 and 2 mA at tt, against the 50 mS that the ripple budget needs. The committed first cut (attempt 1) gives 287.8 mV at 3.05 MHz in the ripple bench and 158.6 mV of undershoot in the step bench at tt. The plan's remedy, an adaptive standing current of about 0.7 mA in both output devices with each gate coupled to vout, is the next attempt.

## 3 Crossing runs

The level shifter's block bench (`level_shifter_levels`, driven by the sequencer RTL with a hold of 4 cycles) was run at its worst crossing, ss at -20 C with vin at 2.0 V and the logic rail at 1.08 V (`signoff sim signoff/hybrid.toml level_shifter_levels --corner ss_cold --at vdd=2.0`). The output stayed below 0.039 V while its input was low, through the vin ramp too, and switched with delays of 3.56 ns rising and 1.93 ns falling. The other crossings of the specification have not been run yet.
