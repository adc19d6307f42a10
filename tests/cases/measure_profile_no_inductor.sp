measure_profile_no_inductor: inductor named Lsw instead of Lout
* ==============================================================================
* measure_profile_no_inductor.sp    Profile without Lout
* ==============================================================================
* expect vmean_15  1.195  0.0001
* fails  share_15_pct

* output plateaus
Vout   vout     0       PWL(0 1.15  3.8u 1.15  3.96u 1.192  8u 1.192
+                           8.2u 1.15  11.8u 1.15  11.96u 1.202  16u 1.202
+                           16.2u 1.15  20.3u 1.15  20.46u 1.197  21.5u 1.197
+                           21.7u 1.15  25.8u 1.15  25.96u 1.2045  27u 1.2045
+                           27.2u 1.15  31.3u 1.15  31.46u 1.195  32.5u 1.195)

* inductor
Lsw    lx       0       22u
Ilx    0        lx      PWL(0 3m  31.3u 3m  31.46u 12m)
Ilrip  0        lx      PULSE(-3m 3m 0 0.1245u 0.1245u 1n 0.25u)

.tran 10n 32.5u
.save v(vout)

.include $ROOT/benches/measure/profile.sp
.end
