measure_conveyor_gain: known gains, offsets and tracking, worst gain and offset last
* ==============================================================================
* measure_conveyor_gain.sp    Known conveyor figures
* ==============================================================================
* z carries 0.98, 1.01 and 1.03 times x on the 2.5, 10 and 15 uA plateaus,
* and follows the x ramps 1.5 ns late rising and 0.8 ns late falling. x
* sits -10, +5 and +15 mV from y on those plateaus, -70 mV while reversed,
* and 13 mV above y 8 ns into the fall of y.
* expect iq_ua              20     0.05
* expect gain_2u5           0.98   0.001
* expect gain_10u           1.01   0.001
* expect gain_15u           1.03   0.001
* expect gain               1.03   0.001
* expect offset_mv          15     0.2
* expect track_rise_ns      1.5    0.02
* expect track_fall_ns      0.8    0.02
* expect track_ns           1.5    0.02
* expect reverse_offset_mv  -70    0.2
* expect reverse_z_ua       -0.05  0.005
* expect slew_lag_mv        8      0.2

Vconv  vconv    0       1.8
Rconv  vconv    0       90k

* x current and voltages
Ix     0        drive   PWL(0 2.5u  0.3u 2.5u  0.3417u 15u  0.5u 15u
+                           0.5833u -10u  0.8u -10u  0.9u 10u)
Vx     drive    x       0
Vxs    x        0       PWL(0 1.19  0.3u 1.19  0.35u 1.215  0.5u 1.215
+                           0.6u 1.13  0.8u 1.13  0.95u 1.205  1.1u 1.205
+                           1.11u 1.115)
Vys    y        0       PWL(0 1.2  1.1u 1.2  1.11u 1.1)

* z current
Vsense in_n     0       1.0
Vn     in_n     z       0
Iz     z        0       PWL(0 2.45u  0.3u 2.45u  0.3015u 2.5u  0.3432u 15u
+                           0.35u 15u  0.355u 15.45u  0.5u 15.45u  0.5008u 15u
+                           0.5841u -10u  0.6u -0.05u  0.8u -0.05u  0.95u 10.1u)

.tran 0.05n 1.2u
.save v(x) v(y) i(vx) i(vn) i(vconv)

.include $ROOT/benches/measure/conveyor_gain.sp
.end
