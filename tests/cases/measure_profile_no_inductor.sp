measure_profile_no_inductor: inductor named Lsw instead of Lout
* ==============================================================================
* measure_profile_no_inductor.sp    Profile without Lout
* ==============================================================================
* expect vmean_15  1.195  0.0001
* fails  share_15_pct

* output plateaus
Vout   vout     0       PWL(0 1.15  14.5u 1.15  14.9u 1.192  30u 1.192
+                           30.5u 1.15  44.5u 1.15  44.9u 1.202  60u 1.202
+                           60.5u 1.15  74.5u 1.15  74.9u 1.197  90u 1.197
+                           90.5u 1.15  104.5u 1.15  104.9u 1.2045  120u 1.2045
+                           120.5u 1.15  134.5u 1.15  134.9u 1.195  150u 1.195)

* inductor
Lsw    lx       0       22u
Ilx    0        lx      PWL(0 3m  134.5u 3m  134.9u 12m)
Ilrip  0        lx      PULSE(-3m 3m 0 0.4995u 0.4995u 1n 1u)

.tran 10n 150u
.save v(vout)

.include $ROOT/benches/measure/profile.sp
.end
