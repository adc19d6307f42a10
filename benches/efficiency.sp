efficiency: power efficiency and inductor share at 15 mA
* ==============================================================================
* efficiency.sp    Efficiency and inductor share at 15 mA
* ==============================================================================
* CPU time at tt: 938 s (signoff run in the rehearsal of 3c8d9c0, one thread, 8-core machine)
* Input power counts the input supply and the logic rail.

.param hold=0
Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/sequencer.sp

Vset   load_set 0       PWL(0 0.3m  2u 0.3m  3u 15m)

* step capped at 0.5 ns, which the comparator's decision nodes need (design notes 1.44)
.tran 5n 8.5u 0 0.5n uic
.save v(vout) v(vsup) v(vlogic) i(Vsup) i(Vlog) i(Lout) v(xdut.ctrl)

.include $ROOT/benches/measure/efficiency.sp
.end
