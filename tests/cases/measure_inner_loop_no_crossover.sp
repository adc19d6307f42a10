measure_inner_loop_no_crossover: flat loop gain of a quarter
* ==============================================================================
* measure_inner_loop_no_crossover.sp    Margin of a loop that never reaches 0 dB
* ==============================================================================
* A = 0.5 behind the same 1 kohm halves, so the loop gain is 0.25 (-12.04 dB)
* at every frequency.
* expect inner_peak_db -12.04  0.05
* expect inner_pm_deg  180     0.01

Rin    brk_x    0       1k
Eret   ret      0       brk_x   0       -0.5
Rout   ret      brk_y   1k

Vbrk   brk_y    brk_x   dc 0 ac 0
Ibrk   0        brk_x   dc 0 ac 0

.include $ROOT/benches/measure/inner_loop.sp
.end
