quiescent: input current at no load
* ==============================================================================
* quiescent.sp    Input current at no load
* ==============================================================================
* Taken from a transient, because a failed operating point turns silently
* into a transient one.

.param hold=0
Vsup   vsup     0       {vdd}
.include $ROOT/benches/harness.sp

.tran 5n 10u
.save i(Vsup)

.include $ROOT/benches/measure/quiescent.sp
.end
