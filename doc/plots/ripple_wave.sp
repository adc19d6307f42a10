ripple_wave: output and switch node at 10 mA, for the datasheet
* ==============================================================================
* ripple_wave.sp    Ripple waveforms for the datasheet
* ==============================================================================
* The ripple bench's stimulus, with its window written out.

Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/release_source.sp

Vset   load_set 0       PWL(0 0.3m  2u 0.3m  3u 10m)

.tran 5n 9u 0 0.5n uic
.save v(vout) v(lx) i(Lout)

.control
run
linearize
wrdata ripple_wave.txt v(vout) v(lx) i(Lout)
.endc
.end
