measure_loop_no_crossover: loop gain below 0 dB over the whole sweep
* ==============================================================================
* measure_loop_no_crossover.sp    Phase margin with no unity-gain crossing
* ==============================================================================
* The integrator reaches unity gain at 100 Hz, below the sweep.
* expect f_180  3.162e6  0.02e6
* fails  pm_deg

Vamp   loop_in  0       dc 0 ac 1

Gint   0        int     loop_in 0       1m
Cint   int      0       1.591549u
Rint   int      0       1e12

Gp1    0        p1      int     0       1m
Rp1    p1       0       1k
Cp1    p1       0       159.1549p

Gp2    0        p2      p1      0       1m
Rp2    p2       0       1k
Cp2    p2       0       15.91549p

Eret   loop_out 0       p2      0       -1

.include $ROOT/benches/measure/loop.sp
.end
