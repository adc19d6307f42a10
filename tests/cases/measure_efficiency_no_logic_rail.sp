measure_efficiency_no_logic_rail: logic rail and its source left out
* ==============================================================================
* measure_efficiency_no_logic_rail.sp    Efficiency without vlogic or Vlog
* ==============================================================================
* expect il   10.5e-3  0.05e-3
* fails  eta_pct

.subckt efficiency_stub ref
Vctrl  ctrl     ref     PULSE(0 1.8 0.2u 10n 10n 0.49u 1u)
.ends
XDUT   0        efficiency_stub

Vsup   vsup     0       2.0
Isup   vsup     0       PWL(0 30m  5u 30m  5.1u 0)
Ipul   vsup     0       PULSE(0 22m 0.3u 10n 10n 0.49u 1u)

Vbase  vbase    0       PWL(0 1.0  5u 1.0  5.1u 1.2)
Vrip   vout     vbase   PULSE(-10m 10m 0 0.4995u 0.4995u 1n 1u)

Lout   lx       0       22u
Ilx    0        lx      PWL(0 5m  5u 5m  5.1u 10.5m)
Ilrip  0        lx      PULSE(-2m 2m 0.1u 0.4995u 0.4995u 1n 1u)

.tran 1n 16u
.save v(vout) v(vsup) i(Vsup) i(Lout) v(xdut.ctrl)

.include $ROOT/benches/measure/efficiency.sp
.end
