measure_conveyor_gain_worst_first: worst gain and offset on the first plateau
* ==============================================================================
* measure_conveyor_gain_worst_first.sp    Worst figures first
* ==============================================================================
* z carries 0.96, 1.01 and 1.02 times x on the 2.5, 10 and 15 uA plateaus,
* and follows the x ramps 0.5 ns late rising and 1.2 ns late falling. x
* sits -20, +5 and +10 mV from y on those plateaus.
* expect gain               0.96   0.001
* expect offset_mv          -20    0.2
* expect track_rise_ns      0.5    0.02
* expect track_fall_ns      1.2    0.02
* expect track_ns           1.2    0.02

Vconv  vconv    0       1.8
Rconv  vconv    0       90k

Ix     0        drive   PWL(0 2.5u  0.3u 2.5u  0.3417u 15u  0.5u 15u
+                           0.5833u -10u  0.8u -10u  0.9u 10u)
Vx     drive    x       0
Vxs    x        0       PWL(0 1.18  0.3u 1.18  0.35u 1.21  0.5u 1.21
+                           0.6u 1.13  0.8u 1.13  0.95u 1.205  1.1u 1.205
+                           1.11u 1.115)
Vys    y        0       PWL(0 1.2  1.1u 1.2  1.11u 1.1)

Vsense in_n     0       1.0
Vn     in_n     z       0
Iz     z        0       PWL(0 2.4u  0.3u 2.4u  0.3005u 2.5u  0.3422u 15u
+                           0.35u 15u  0.355u 15.3u  0.5u 15.3u  0.5012u 15u
+                           0.5845u -10u  0.6u -0.05u  0.8u -0.05u  0.95u 10.1u)

.tran 0.05n 1.2u
.save v(x) v(y) i(vx) i(vn) i(vconv)

.include $ROOT/benches/measure/conveyor_gain.sp
.end
