profile: whole circuit through the 0.3 to 15 mA load profile
* ==============================================================================
* profile.sp    Load profile of the whole circuit
* ==============================================================================

.param hold=0
Vsup   vsup     0       {vdd}
.include $ROOT/benches/harness.sp

* load plateaus of 30 us, 1 us edges
Iload  vout     0       PWL(0 0.3m  30u 0.3m  31u 1m  60u 1m  61u 3m  90u 3m
+                           91u 10m  120u 10m  121u 15m  150u 15m)

.tran 2n 150u
.save v(vout) v(lx) i(Lout) i(Vsup) v(xdut.ctrl)

.include $ROOT/benches/measure/profile.sp
.end
