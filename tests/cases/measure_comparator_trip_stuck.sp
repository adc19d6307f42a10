measure_comparator_trip_stuck: comparator output never switches
* ==============================================================================
* measure_comparator_trip_stuck.sp    Delay with no output edge
* ==============================================================================
* expect iq_ua     50   0.1
* fails  delay_ns

Vcomp  vcomp    0       1.8
Rcomp  vcomp    0       36k

Vsense in_n     0       1.0
Vn     in_n     z       0
Iz     z        0       PWL(0 0  0.2u 0  0.25u 15u  0.4u 15u  0.4667u -5u
+                           0.55u -5u  0.6u 0  2.1u 15u  3.6u 0)

Vout   out      0       0.3

.tran 0.05n 3.6u
.save v(out) i(vn) i(vcomp)

.include $ROOT/benches/measure/comparator_trip.sp
.end
