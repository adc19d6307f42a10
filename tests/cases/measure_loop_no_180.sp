measure_loop_no_180: integrator at 1 MHz with one pole at 10 MHz
* ==============================================================================
* measure_loop_no_180.sp    Gain margin of a phase that never reaches -180
* ==============================================================================
* The phase tends to -180 degrees and never reaches it, so the gain margin
* printed is the loss at 1 GHz, 20 log10(1e-3/sqrt(1 + 100^2)) = -100.0 dB.
* The crossover sits at 995.1 kHz with -95.68 degrees.
* expect pm_deg  84.32  0.3
* expect gm_db   100.0  0.1

* loop input
Vamp   loop_in  0       dc 0 ac 1

* integrator, 1 mS into 159.15 pF
Gint   0        int     loop_in 0       1m
Cint   int      0       159.1549p
Rint   int      0       1e12

* no pole at 1 MHz
Gp1    0        p1      int     0       1m
Rp1    p1       0       1k

* pole at 10 MHz
Gp2    0        p2      p1      0       1m
Rp2    p2       0       1k
Cp2    p2       0       15.91549p

* return at the divider tap, inverted as in the closed loop
Eret   loop_out 0       p2      0       -1

.include $ROOT/benches/measure/loop.sp
.end
