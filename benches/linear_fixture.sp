* ==============================================================================
* linear_fixture.sp    Linear regulator alone, for block benches
* ==============================================================================
* The deck joins or breaks the output (vout) and the divider's top (div_top),
* as the whole circuit's Kelvin line does, and adds its own load. The divider's
* feed-forward capacitor stays inside the loop either way.

.include $ROOT/ip/bias.sp
.include $ROOT/ip/ota.sp
.include $ROOT/ip/class_ab.sp
.include $ROOT/ip/coupling.sp
.include $ROOT/ip/divider.sp

Vsup   vin      0       {vdd}
Vref   vref_src 0       0.5
Rref   vref_src vref    1k
Iref   iref     0       5u
Rrefi  iref     0       10meg

XBIAS  vin 0 iref nb                             bias
XOTA   vin 0 iref nb vref fb gate_p gate_n comp_p comp_n ota
XOUT   vin 0 gate_p gate_n vout vsense           class_ab
XCPL   vout comp_p comp_n                        coupling
XDIV   div_top fb 0                              divider
Vsense vsense   vout    0
