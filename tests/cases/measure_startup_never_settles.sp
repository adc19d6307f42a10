measure_startup_never_settles: output stays at 1.1 V, below the band
* ==============================================================================
* measure_startup_never_settles.sp    Settling time with no band entry
* ==============================================================================
* expect hold_gate_drop_v  0.12  0.002
* fails  settle_us

Vin    vin      0       PWL(0 0  1u 1.8)
Vrel   release  0       PWL(0 0  4.95u 0  5.05u 1.2)

.subckt power_stub ref
Vpg    pg       ref     PWL(0 0  1u 1.68  2u 1.8  5.5u 1.8  5.6u 0  6u 0  6.1u 1.8)
.ends
.subckt supply_stub ref
XPWR   ref      power_stub
.ends
XDUT   0        supply_stub

Vlx    lx       lxg     PULSE(0 1.8 6u 10n 10n 0.49u 1u)
Vglt   lxg      0       PWL(0 0  2u 0  2.05u 1.2  2.1u 0)

Vout   vout     0       PWL(0 0  1u 0  4u 1.1)

.tran 2n 20u uic
.save v(vout) v(vin) v(release) v(lx) v(xdut.xpwr.pg)

.include $ROOT/benches/measure/startup.sp
.end
