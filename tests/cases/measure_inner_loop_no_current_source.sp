measure_inner_loop_no_current_source: break without its current injection
* ==============================================================================
* measure_inner_loop_no_current_source.sp    Missing Ibrk
* ==============================================================================
* Without Ibrk only the voltage injection would run, which is wrong here, so
* the measurement must fail.
* fails  inner_pm_deg

Rin    brk_x    0       1k
Gint   0        int     brk_x   0       2m
Cint   int      0       159.1549p
Rint   int      0       1e12
Eret   ret      0       int     0       -1
Rout   ret      brk_y   1k

Vbrk   brk_y    brk_x   dc 0 ac 0

.include $ROOT/benches/measure/inner_loop.sp
.end
