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

## 2 Attempts at missed rows

None recorded yet.
