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

The first amplifier drove the pass gate through a PMOS source follower. At ss, -20 C and 1.6 V the follower's shift left the pass only 0.8 V of drive, and the scratch loop run pinned o1 at its lower rail with vout at 1.106 V for a 1 mA load and collapsed at 15 mA. The amplifier was rebuilt as a folded cascode whose output is the pass gate itself, so the drive reaches vin less 0.2 V. The same run then held vout within 2 mV from 0 to 15 mA at all three corners, with at least 53 degrees of phase margin.

### 1.6 Operating point of the whole circuit

The operating point of the whole circuit failed in ngspice's gmin and source stepping, and its transient fallback either stopped on "timestep too small" or left nodes at NaN. The power stage's sample-and-hold node is floating in DC, and a bisection showed the failure only with the comparator driving the power stage's request gate. A 1 Gohm shunt on every node (`rshunt=1e9`) with a larger DC iteration limit (`itl1=1000`) made the operating point converge directly at all three corners, and both are set for every simulation in the configuration. A 100 Mohm shunt also converged, but in the scratch loop run at tt it moved vout from 1.2008 V to 1.2090 V, where 1 Gohm moves it to 1.2016 V.

### 1.7 Supply resonance

The 200 pF input decoupling capacitor rang with the bench's 1 nH supply wire near 360 MHz, and the ring held ngspice's time step near 0.3 ns between switch edges. A 2 ohm rppd resistor in series with the capacitor damps it. A 2 us run at tt with switching took 27 s of CPU instead of 49 s.

## 2 Attempts at missed rows

None recorded yet.
