startup: power-up with enable high and 80 ohm load
* ==============================================================================
* startup.sp    Power-up through the soft-start hold
* ==============================================================================
* CPU time at tt: 1908 s (signoff sim with the step cap, one thread, 8-core machine)
* vin ramps in 1 us with en high. The settling time runs from the end of the
* ramp to the last entry of vout into 1.2 V +- 48 mV.

.param hold=32
Vsup   vsup     0       PWL(0 0 1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/sequencer.sp

Rload  vout     0       80
Vset   load_set 0       0

* step capped at 0.5 ns, which the comparator's decision nodes need (design notes 1.44)
.tran 5n 13.5u 0 0.5n uic
.save v(vout) v(vin) v(release) v(lx) v(xdut.xpwr.pg)

.include $ROOT/benches/measure/startup.sp
.end
