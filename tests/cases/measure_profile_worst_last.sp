measure_profile_worst_last: worst plateau last, 9 mV high at 15 mA
* ==============================================================================
* measure_profile_worst_last.sp    Worst plateau at 15 mA
* ==============================================================================
* Outside the windows vout sits at 1.15 V. The inductor carries 12 mA at
* 15 mA and 3 mA before, each with a zero-mean triangle.
* expect error_mv      9    0.05
* expect share_15_pct  80   0.5

* output plateaus
Vout   vout     0       PWL(0 1.15  3.8u 1.15  3.96u 1.196  8u 1.196
+                           8.2u 1.15  11.8u 1.15  11.96u 1.203  16u 1.203
+                           16.2u 1.15  20.3u 1.15  20.46u 1.1985  21.5u 1.1985
+                           21.7u 1.15  25.8u 1.15  25.96u 1.205  27u 1.205
+                           27.2u 1.15  31.3u 1.15  31.46u 1.209  32.5u 1.209)

* inductor
Lout   lx       0       22u
Ilx    0        lx      PWL(0 3m  31.3u 3m  31.46u 12m)
* ngspice reads a zero pulse width as TSTOP, so the triangles get a 1 ns top.
Ilrip  0        lx      PULSE(-3m 3m 0 0.1245u 0.1245u 1n 0.25u)

.tran 10n 32.5u
.save v(vout) i(Lout)

.include $ROOT/benches/measure/profile.sp
.end
