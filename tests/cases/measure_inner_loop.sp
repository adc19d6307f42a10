measure_inner_loop: integrator with poles at 1 and 10 MHz, halved by the break
* ==============================================================================
* measure_inner_loop.sp    Known loop gain behind loaded break points
* ==============================================================================
* The return side is a source of -A(s) v(brk_x) behind 1 kohm, and the
* forward side loads the break with 1 kohm, so the loop gain is A(s) / 2.
* A(s) = 2 wi/s / ((1 + s/wp1) (1 + s/wp2)), so the loop gain crosses 0 dB at
* 784.4 kHz with -132.60 degrees. Voltage injection alone would read A + 1.
* expect inner_pm_deg  47.40  0.3
* expect inner_fu_mhz  0.7844 0.01

* forward side
Rin    brk_x    0       1k
Gint   0        int     brk_x   0       2m
Cint   int      0       159.1549p
Rint   int      0       1e12
Gp1    0        p1      int     0       1m
Rp1    p1       0       1k
Cp1    p1       0       159.1549p
Gp2    0        p2      p1      0       1m
Rp2    p2       0       1k
Cp2    p2       0       15.91549p

* return side
Eret   ret      0       p2      0       -1
Rout   ret      brk_y   1k

* break
Vbrk   brk_y    brk_x   dc 0 ac 0
Ibrk   0        brk_x   dc 0 ac 0

.include $ROOT/benches/measure/inner_loop.sp
.end
