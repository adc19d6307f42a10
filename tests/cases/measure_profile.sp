measure_profile: worst plateau first, 8 mV low at 0.3 mA
* ==============================================================================
* measure_profile.sp    Worst plateau at 0.3 mA
* ==============================================================================
* Outside the windows vout sits at 1.15 V. The inductor carries 12 mA at
* 15 mA and 3 mA before, each with a zero-mean triangle.
* expect error_mv      8    0.05
* expect share_15_pct  80   0.5

* output plateaus
Vout   vout     0       PWL(0 1.15  3.8u 1.15  3.96u 1.192  8u 1.192
+                           8.2u 1.15  11.8u 1.15  11.96u 1.202  16u 1.202
+                           16.2u 1.15  20.3u 1.15  20.46u 1.197  21.5u 1.197
+                           21.7u 1.15  25.8u 1.15  25.96u 1.2045  27u 1.2045
+                           27.2u 1.15  31.3u 1.15  31.46u 1.195  32.5u 1.195)

* inductor
Lout   lx       0       22u
Ilx    0        lx      PWL(0 3m  31.3u 3m  31.46u 12m)
* ngspice reads a zero pulse width as TSTOP, so the triangles get a 1 ns top.
Ilrip  0        lx      PULSE(-3m 3m 0 0.1245u 0.1245u 1n 0.25u)

.tran 10n 32.5u
.save v(vout) i(Lout)

.include $ROOT/benches/measure/profile.sp
.end
