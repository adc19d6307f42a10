measure_comparator_trip: known delays and trip points, rising delay the larger
* ==============================================================================
* measure_comparator_trip.sp    Known comparator delays and trip points
* ==============================================================================
* in_n follows the bench schedule. It crosses 10 uA at 233.33 ns and 2.5 uA
* at 441.67 ns, and the slow ramps pass 9.5 uA at 1.55 us and 2.8 uA at
* 3.32 us. out crosses 0.9 V 3 ns, 2 ns, 0 and 0 after those.
* expect delay_rise_ns  3     0.02
* expect delay_fall_ns  2     0.02
* expect delay_ns       3     0.02
* expect trip_rise_ua   9.5   0.01
* expect trip_fall_ua   2.8   0.01
* expect iq_ua          50    0.1

Vcomp  vcomp    0       1.8
Rcomp  vcomp    0       36k

Vsense in_n     0       1.0
Vn     in_n     z       0
Iz     z        0       PWL(0 0  0.2u 0  0.25u 15u  0.4u 15u  0.4667u -5u
+                           0.55u -5u  0.6u 0  2.1u 15u  3.6u 0)

Vout   out      0       PWL(0 0  235.83n 0  236.83n 1.8  443.17n 1.8  444.17n 0
+                           1549.5n 0  1550.5n 1.8  3319.5n 1.8  3320.5n 0)

.tran 0.05n 3.6u
.save v(out) i(vn) i(vcomp)

.include $ROOT/benches/measure/comparator_trip.sp
.end
