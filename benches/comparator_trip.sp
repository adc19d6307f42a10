comparator_trip: delays on a slow ramp and trip points of the current comparator
* ==============================================================================
* comparator_trip.sp    Ramp delays and trip points of the comparator
* ==============================================================================
* CPU time at tt: 30 s (signoff run in the rehearsal of 3c8d9c0, one thread, 8-core machine)

.include $ROOT/ip/bias.sp
.include $ROOT/ip/conveyor.sp
.include $ROOT/ip/comparator.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vin      0       {vdd}
Vcomp  vcomp    0       {vdd}
Iref   iref     0       5u
Rrefi  iref     0       10meg
Xbias  vin      0       iref  nb  bias

* ------------------------------------------------------------------------------
* Replica drain and conveyor
* ------------------------------------------------------------------------------

* replica current: 0.3 uA/ns up and down, then 0.01 uA/ns up and down
Ix     0        x       PWL(0 0  0.2u 0  0.25u 15u  0.4u 15u  0.4667u -5u
+                           0.55u -5u  0.6u 0  2.1u 15u  3.6u 0)
* replica drains and their wire
Cx     x        0       80f
Vout   vset     0       1.2
Rout   vset     y       10

Xconv  vin      0       iref  nb  x  y  z  conveyor

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

* sense wire, in_p wire, and the request gate of the power stage with its wire
Vn     in_n     z       0
Cn     in_n     0       30f
Cp     in_p     0       30f
Xcomp  vcomp    0       nb  in_p  in_n  out  comparator
Cctrl  out      0       30f
XLP    request  out     vcomp vcomp sg13_hv_pmos w=2u l=0.4u
XLN    request  out     0     0     sg13_hv_nmos w=2u l=0.45u

.tran 0.05n 3.6u
.save v(out) i(vn) i(vcomp)

.include $ROOT/benches/measure/comparator_trip.sp
.end
