inner_loop_sink: sink-gate loop of the current-buffer coupling
* ==============================================================================
* inner_loop_sink.sp    Sink-gate inner loop, broken at the common-gate source
* ==============================================================================
* The regulator runs closed-loop with the 500 pF load. The break sits between
* the sink's coupling capacitor (brk_y) and the source of its common-gate
* device in the amplifier (brk_x).

.param iload=0
Vsup   vin      0       {vdd}
Vref   vref_src 0       0.5
Rref   vref_src vref    1k
Iref   iref     0       5u
Rrefi  iref     0       10meg

XBIAS  vin 0 iref nb                                         bias
XOTA   vin 0 iref nb vref fb gate_p gate_n comp_p brk_x ota
XOUT   vin 0 gate_p gate_n vout vsense                       class_ab
XCPL   vout comp_p brk_y                                     coupling
XDIV   vout fb 0                                             divider
Vsense vsense   vout    0

XCL    vout     0       cap_cmim w=577u l=577u
Iload  vout     0       {iload}

* break
Vbrk   brk_y    brk_x   dc 0 ac 0
Ibrk   0        brk_x   dc 0 ac 0

.include $ROOT/ip/bias.sp
.include $ROOT/ip/ota.sp
.include $ROOT/ip/class_ab.sp
.include $ROOT/ip/coupling.sp
.include $ROOT/ip/divider.sp
.include $ROOT/benches/measure/inner_loop.sp
.end
