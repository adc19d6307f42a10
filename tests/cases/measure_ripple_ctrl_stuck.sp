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

Vbase  vbase    0       PWL(0 1.2  10u 1.2  10.5u 1.3  11u 1.2  12u 1.1  13u 1.2)
Vrip   vout     vbase   PULSE(-20m 20m 15u 0.3995u 0.3995u 1n 0.8u)

.tran 1n 25u
.save v(vout) v(xdut.ctrl)

.include $ROOT/benches/measure/ripple.sp
.end
