measure_profile: worst plateau first, 8 mV low at 0.3 mA
* ==============================================================================
* measure_profile.sp    Worst plateau at 0.3 mA
* ==============================================================================
* Outside the windows vout sits at 1.15 V. The inductor carries 12 mA at
* 15 mA and 3 mA before, each with a zero-mean triangle.
* expect error_mv      8    0.05
* expect share_15_pct  80   0.5

* output plateaus
Vout   vout     0       PWL(0 1.15  9.5u 1.15  9.9u 1.192  20u 1.192
+                           20.5u 1.15  29.5u 1.15  29.9u 1.202  40u 1.202
+                           40.5u 1.15  49.5u 1.15  49.9u 1.197  60u 1.197
+                           60.5u 1.15  69.5u 1.15  69.9u 1.2045  80u 1.2045
+                           80.5u 1.15  89.5u 1.15  89.9u 1.195  100u 1.195)

* inductor
Lout   lx       0       22u
Ilx    0        lx      PWL(0 3m  89.5u 3m  89.9u 12m)
* ngspice reads a zero pulse width as TSTOP, so the triangles get a 1 ns top.
Ilrip  0        lx      PULSE(-3m 3m 0 0.4995u 0.4995u 1n 1u)

.tran 10n 100u
.save v(vout) i(Lout)

.include $ROOT/benches/measure/profile.sp
.end
