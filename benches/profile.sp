profile: whole circuit through the 0.3 to 15 mA load profile
* ==============================================================================
* profile.sp    Load profile of the whole circuit
* ==============================================================================
* CPU time at tt: 1198 s (signoff run, one thread, 8-core machine)

Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/release_source.sp

* idle plateaus of 8 us, switching plateaus of 4.5 us (3.5 us of servo
* settling and a 1 us window), 1 us edges
Vset   load_set 0       PWL(0 0.3m  8u 0.3m  9u 1m  16u 1m  17u 3m  21.5u 3m
+                           22.5u 10m  27u 10m  28u 15m  32.5u 15m)

* step capped at 0.5 ns, which the comparator's decision nodes need (design notes 1.44)
.tran 5n 32.5u 0 0.5n uic
.save v(vout) v(lx) i(Lout) i(Vsup) v(xdut.ctrl)

.include $ROOT/benches/measure/profile.sp
.end
