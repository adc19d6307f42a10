conveyor_gain: current gain, tracking delay and x offset of the conveyor
* ==============================================================================
* conveyor_gain.sp    Gain, ramp tracking and offset of the conveyor
* ==============================================================================

.include $ROOT/ip/bias.sp
.include $ROOT/ip/conveyor.sp
.include $ROOT/ip/comparator.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vin      0       {vdd}
Vconv  vconv    0       {vdd}
Iref   iref     0       5u
Rrefi  iref     0       10meg
Xbias  vin      0       iref  nb  bias

* ------------------------------------------------------------------------------
* Replica drain and regulator output
* ------------------------------------------------------------------------------

* replica current: plateaus, 0.3 uA/ns ramps and a reversal to -10 uA
Ix     0        drive   PWL(0 2.5u  0.3u 2.5u  0.3417u 15u  0.5u 15u
+                           0.5833u -10u  0.8u -10u  0.9u 10u)
Vx     drive    x       0
* replica drains and their wire
Cx     x        0       80f

* regulator output, 10 ohm, falling 100 mV in 10 ns at 1.1 us
Vout   vset     0       PWL(0 1.2  1.1u 1.2  1.11u 1.1)
Rout   vset     y       10

Xconv  vconv    0       iref  nb  x  y  z  conveyor

* ------------------------------------------------------------------------------
* Comparator input with the sense wire
* ------------------------------------------------------------------------------

Vn     in_n     z       0
Cn     in_n     0       30f
Cp     in_p     0       30f
Xcomp  vin      0       nb  in_p  in_n  out  comparator
Cctrl  out      0       30f

.tran 0.05n 1.2u
.save v(x) v(y) i(vx) i(vn) i(vconv)

.include $ROOT/benches/measure/conveyor_gain.sp
.end
