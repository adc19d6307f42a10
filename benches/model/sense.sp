model_sense: replica and conveyor gain for the loop model
* ==============================================================================
* sense.sp    Signed sense gain for the loop model
* ==============================================================================
* The sink gate sits on a 1:200 diode carrying 5 uA, so the sink stands near
* 1 mA as it does while the switch runs. The pass gate is swept, and the
* conveyor output is read where the main stage's net current is 0.5 and 2 mA.

.include $ROOT/ip/bias.sp
.include $ROOT/ip/class_ab.sp
.include $ROOT/ip/conveyor.sp
.include $ROOT/ip/sense_core.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vin      0       {vdd}
Iref   iref     0       5u
Rrefi  iref     0       10meg
Xbias  vin      0       iref  nb  bias

* sink gate
Isink  vin      gate_n  5u
XMD    gate_n   gate_n  0     0   sg13_hv_nmos w=15u l=0.45u ng=3

* pass gate through the amplifier's output resistance
Vgp    gp_src   0       {vdd - 0.8}
Rgp    gp_src   gate_p  10k

* regulator output and comparator input
Vout   vset     0       1.2
Rout   vset     vout    0.5
Vz     zload    0       {vdd - 0.8}
Vzm    sense    zload   0

Xcore  vin 0 gate_p gate_n vout iref nb sense sense_core

.include $ROOT/benches/measure/model_sense.sp
.end
