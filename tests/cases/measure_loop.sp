measure_loop: integrator at 1 MHz with poles at 1 and 10 MHz
* ==============================================================================
* measure_loop.sp    Known crossover, phase and gain margins
* ==============================================================================
* L(s) = wi/s / ((1 + s/wp1) (1 + s/wp2)) crosses 0 dB at 784.4 kHz with
* -132.60 degrees, and -180 degrees at sqrt(fp1 fp2) = 3.162 MHz where
* |L| is -20.83 dB.
* expect pm_deg  47.40  0.3
* expect gm_db   20.83  0.1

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
Eret   loop_out 0       p2      0       -1

.include $ROOT/benches/measure/loop.sp
.end
