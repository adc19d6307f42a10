step_wave: output through the 1 to 15 mA step, for the datasheet
* ==============================================================================
* step_wave.sp    Load step waveforms for the datasheet
* ==============================================================================
* The step bench's stimulus, with the output and load written out.

Vsup   vsup     0       PWL(0 0  1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/release_source.sp

Vset   load_set 0       PWL(0 0.3m  2u 0.3m  3u 1m  7u 1m  8u 15m)

.tran 5n 11u 0 0.5n uic
.save v(vout) v(load_set) i(Lout)

.control
run
linearize
wrdata step_wave.txt v(vout) v(load_set) i(Lout)
.endc
.end
