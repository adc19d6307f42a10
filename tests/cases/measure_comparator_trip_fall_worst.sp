measure_comparator_trip_fall_worst: falling delay the larger
* ==============================================================================
* measure_comparator_trip_fall_worst.sp    Worst delay on the falling ramp
* ==============================================================================
* Same schedule as the first case, with out 1.5 ns after the 10 uA crossing
* and 3.5 ns after the 2.5 uA crossing.
* expect delay_rise_ns  1.5   0.02
* expect delay_fall_ns  3.5   0.02
* expect delay_ns       3.5   0.02
* expect trip_rise_ua   9.5   0.01
* expect trip_fall_ua   2.8   0.01

Vcomp  vcomp    0       1.8
Rcomp  vcomp    0       36k

Vsense in_n     0       1.0
Vn     in_n     z       0
Iz     z        0       PWL(0 0  0.2u 0  0.25u 15u  0.4u 15u  0.4667u -5u
+                           0.55u -5u  0.6u 0  2.1u 15u  3.6u 0)

Vout   out      0       PWL(0 0  234.33n 0  235.33n 1.8  444.67n 1.8  445.67n 0
+                           1549.5n 0  1550.5n 1.8  3319.5n 1.8  3320.5n 0)

.tran 0.05n 3.6u
.save v(out) i(vn) i(vcomp)

.include $ROOT/benches/measure/comparator_trip.sp
.end
