loop: regulation loop gain, switch in hold
* ==============================================================================
* loop.sp    Loop gain broken at the Kelvin sense input
* ==============================================================================
* Run by settled_ac.py. The hold of 255 clock cycles keeps release low through
* the power-up, so the operating point is the hold state at every load.

.param iload=0
.param hold=255
Vsup   vsup     0       dc {vdd} PWL(0 0 1u {vdd})
.include $ROOT/benches/harness.sp
.include $ROOT/benches/sequencer.sp

Vset   load_set 0       {iload}

* loop break, and the nodes that the measurement reads
Vloopi loop_in  kelvin  0
Vloopo loop_out vout    0
.control
alter Vkelvin acmag = 1
.endc

.include $ROOT/benches/measure/loop.sp
.end
