quiescent: input current at no load
* ==============================================================================
* quiescent.sp    Input current at no load
* ==============================================================================
* CPU time at tt: 40 s (signoff run in the rehearsal of 3c8d9c0, one thread, 8-core machine)
* Taken from a transient, because a failed operating point turns silently
* into a transient one.

.param hold=0
Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/sequencer.sp

Vset   load_set 0       0

* 5 ns steps across the comparator's power-up flips, which keep the tighter
* reltol (design notes 1.47)
.options reltol=1e-4
.tran 5n 10u uic
.save i(Vsup)

.include $ROOT/benches/measure/quiescent.sp
.end
