measure_loop_positive: the same loop returned with the wrong sign
* ==============================================================================
* measure_loop_positive.sp    Negative phase margin of an inverted return
* ==============================================================================
* The return adds 180 degrees, so the phase starts at -270 degrees and the
* crossover at 784.4 kHz sits at -312.60 degrees.
* expect pm_deg  -132.60  0.3

* loop input
Vamp   loop_in  0       dc 0 ac 1

* integrator, 1 mS into 159.15 pF
Gint   0        int     loop_in 0       1m
Cint   int      0       159.1549p
Rint   int      0       1e12

* pole at 1 MHz
Gp1    0        p1      int     0       1m
Rp1    p1       0       1k
Cp1    p1       0       159.1549p

* pole at 10 MHz
Gp2    0        p2      p1      0       1m
Rp2    p2       0       1k
Cp2    p2       0       15.91549p

* return at the divider tap, inverted as in the closed loop
Eret   loop_out 0       p2      0       1

.include $ROOT/benches/measure/loop.sp
.end
