psrr: supply rejection at 100 kHz, 0.3 mA, switch in hold
* ==============================================================================
* psrr.sp    Supply rejection at 100 kHz
* ==============================================================================
* Run by settled_ac.py, with release held low as in the loop bench.

.param hold=255
Vsup   vsup     0       dc {vdd} ac 1 PWL(0 0 1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/sequencer.sp

Vset   load_set 0       0.3m

.include $ROOT/benches/measure/psrr.sp
.end
