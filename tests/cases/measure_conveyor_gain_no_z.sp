measure_conveyor_gain_no_z: z current missing
* ==============================================================================
* measure_conveyor_gain_no_z.sp    Gain with no z probe
* ==============================================================================
* expect iq_ua  20  0.05
* fails  gain
* fails  track_ns

Vconv  vconv    0       1.8
Rconv  vconv    0       90k

Ix     0        drive   PWL(0 2.5u  0.3u 2.5u  0.3417u 15u  0.5u 15u
+                           0.5833u -10u  0.8u -10u  0.9u 10u)
Vx     drive    x       0
Vxs    x        0       1.2
Vys    y        0       1.2

.tran 0.05n 1.2u
.save v(x) v(y) i(vx) i(vconv)

.include $ROOT/benches/measure/conveyor_gain.sp
.end
