psrr_wave: supply rejection against frequency, for the datasheet
* ==============================================================================
* psrr_wave.sp    Supply rejection sweep for the datasheet
* ==============================================================================
* Run by settled_ac.py as the psrr bench is, with release held low.

.param hold=255
Vsup   vsup     0       dc {vdd} ac 1 PWL(0 0 1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/sequencer.sp

Vset   load_set 0       0.3m

.control
op
ac dec 20 1k 100meg
let rejection_db = -vdb(vout)
wrdata psrr_wave.txt rejection_db
.endc
.end
