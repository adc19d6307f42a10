model_linear: output conductance and sink current of the drawn linear stage
* ==============================================================================
* linear.sp    Linear stage for the loop model, on the drawn core
* ==============================================================================
* The regulator of the linear fixture with the drawn core in place of the
* output stage, closed through the divider and without the 500 pF load, so the
* admittance seen at vout is the linear stage's own. The conveyor output sits
* at the comparator's input level. The core's supply current less the load
* is the standing current with the replica's and the conveyor's share, some
* 30 uA. ngspice joins every node named gnd to ground, so the core's ground
* current cannot be read on its own.

.param iload=1.25m

.include $ROOT/ip/bias.sp
.include $ROOT/ip/ota.sp
.include $ROOT/ip/class_ab.sp
.include $ROOT/ip/conveyor.sp
.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/coupling.sp
.include $ROOT/ip/divider.sp

Vsup   vin      0       {vdd}
Vref   vref_src 0       0.5
Rref   vref_src vref    1k
Iref   iref     0       5u
Rrefi  iref     0       10meg
Vz     sense    0       {vdd - 0.8}

XBIAS  vin 0 iref nb                             bias
XOTA   vin 0 iref nb vref fb gate_p gate_n comp_p comp_n ota
XCORE  core_vin 0 gate_p gate_n vout iref nb sense sense_core
Vcore  vin      core_vin 0
XCPL   vout comp_p comp_n                        coupling
XDIV   vout fb 0                                 divider

Iload  vout     0       dc {iload} ac 1

.include $ROOT/benches/measure/model_linear.sp
.end
