profile: whole circuit through the 0.3 to 15 mA load profile
* ==============================================================================
* profile.sp    Load profile of the whole circuit
* ==============================================================================
* CPU time at tt: 1198 s (signoff run, one thread, 8-core machine)

.param hold=0
Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp

* load plateaus of 8 us, 1 us edges
Vset   load_set 0       PWL(0 0.3m  8u 0.3m  9u 1m  16u 1m  17u 3m  24u 3m
+                           25u 10m  32u 10m  33u 15m  40u 15m)

.tran 5n 40u uic
.save v(vout) v(lx) i(Lout) i(Vsup) v(xdut.ctrl)

.include $ROOT/benches/measure/profile.sp
.end
