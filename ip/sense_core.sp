* ==============================================================================
* sense_core.sp    Drawn core: class-AB stages and current conveyor
* ==============================================================================

.subckt sense_core vin gnd gate_p gate_n vout pb nb sense

XOUT   vin gnd gate_p gate_n vout vsense        class_ab
XCCI   vin gnd pb nb vsense vout sense          conveyor

.ends sense_core
