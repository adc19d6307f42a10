measure_startup: overshoot, last entry into the band from above
* ==============================================================================
* measure_startup.sp    Settling through the upper band edge
* ==============================================================================
* vout enters 1.152 V at 4.52 us and leaves 1.248 V for the last time at
* 8.52 us. release rises at 5.0 us, and lx has a glitch at 2.04 us before it.
* expect settle_us         7.52   0.02
* expect hold_gate_drop_v  0.12   0.002
* expect switch_start_us   3.005  0.02

* supplies and sequencer
Vin    vin      0       PWL(0 0  1u 1.8)
Vrel   release  0       PWL(0 0  4.95u 0  5.05u 1.2)

* pass gate, 0.12 V below vin at 1 us, pulled low after release
.subckt power_stub ref
Vpg    pg       ref     PWL(0 0  1u 1.68  2u 1.8  5.5u 1.8  5.6u 0  6u 0  6.1u 1.8)
.ends
.subckt supply_stub ref
XPWR   ref      power_stub
.ends
XDUT   0        supply_stub

* switch node
Vlx    lx       lxg     PULSE(0 1.8 6u 10n 10n 0.49u 1u)
Vglt   lxg      0       PWL(0 0  2u 0  2.05u 1.2  2.1u 0)

* output
Vout   vout     0       PWL(0 0  1u 0  4u 1.1  6u 1.3  8u 1.3  9u 1.2)

.tran 2n 20u uic
.save v(vout) v(vin) v(release) v(lx) v(xdut.xpwr.pg)

.include $ROOT/benches/measure/startup.sp
.end
