measure_ripple_ctrl_stuck: comparator output never reaches 0.9 V
* ==============================================================================
* measure_ripple_ctrl_stuck.sp    Switching frequency with no edges
* ==============================================================================
* expect vmax     1.22  0.001
* fails  fsw_mhz

* comparator output held at 0.5 V
.subckt ripple_stub ref
Vctrl  ctrl     ref     0.5
.ends
XDUT   0        ripple_stub

Vbase  vbase    0       PWL(0 1.2  2u 1.2  2.5u 1.3  3u 1.2  4u 1.1  5u 1.2)
Vrip   vout     vbase   PULSE(-20m 20m 6u 0.3995u 0.3995u 1n 0.8u)

.tran 1n 15u
.save v(vout) v(xdut.ctrl)

.include $ROOT/benches/measure/ripple.sp
.end
