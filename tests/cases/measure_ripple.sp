measure_ripple: 40 mV triangle, 1.25 MHz switching, 1 ns steps
* ==============================================================================
* measure_ripple.sp    Known ripple and switching frequency
* ==============================================================================
* expect vpp_mv   40    0.5
* expect fsw_mhz  1.25  0.01
* expect points_per_us  1000  50

* comparator output, 0.8 us period
.subckt ripple_stub ref
Vctrl  ctrl     ref     PULSE(0 1.8 0.2u 10n 10n 0.39u 0.8u)
.ends
XDUT   0        ripple_stub

* output with a spike and a dip before the window
Vbase  vbase    0       PWL(0 1.2  2u 1.2  2.5u 1.3  3u 1.2  4u 1.1  5u 1.2)
* ngspice reads a zero pulse width as TSTOP, so the triangles get a 1 ns top.
Vrip   vout     vbase   PULSE(-20m 20m 6u 0.3995u 0.3995u 1n 0.8u)

.tran 1n 15u
.save v(vout) v(xdut.ctrl)

.include $ROOT/benches/measure/ripple.sp
.end
