startup_wave: power-up through the soft-start hold, for the datasheet
* ==============================================================================
* startup_wave.sp    Start-up waveforms for the datasheet
* ==============================================================================
* The start-up bench's stimulus with the sequencer, written out.

.param hold=32
Vsup   vsup     0       PWL(0 0 1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/sequencer.sp

Rload  vout     0       80
Vset   load_set 0       0

.tran 5n 13.5u 0 0.5n uic
.save v(vout) v(vin) v(release) v(lx)

.control
run
linearize
wrdata startup_wave.txt v(vout) v(vin) v(release) v(lx)
.endc
.end
