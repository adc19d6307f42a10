measure_profile_no_inductor: inductor named Lsw instead of Lout
* ==============================================================================
* measure_profile_no_inductor.sp    Profile without Lout
* ==============================================================================
* expect vmean_15  1.195  0.0001
* fails  share_15_pct

* output plateaus
Vout   vout     0       PWL(0 1.15  9.5u 1.15  9.9u 1.192  20u 1.192
+                           20.5u 1.15  29.5u 1.15  29.9u 1.202  40u 1.202
+                           40.5u 1.15  49.5u 1.15  49.9u 1.197  60u 1.197
+                           60.5u 1.15  69.5u 1.15  69.9u 1.2045  80u 1.2045
+                           80.5u 1.15  89.5u 1.15  89.9u 1.195  100u 1.195)

* inductor
Lsw    lx       0       22u
Ilx    0        lx      PWL(0 3m  89.5u 3m  89.9u 12m)
Ilrip  0        lx      PULSE(-3m 3m 0 0.4995u 0.4995u 1n 1u)

.tran 10n 100u
.save v(vout)

.include $ROOT/benches/measure/profile.sp
.end
