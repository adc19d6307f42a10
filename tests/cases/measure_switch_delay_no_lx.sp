measure_switch_delay_no_lx: switch node named sw instead of lx
* ==============================================================================
* measure_switch_delay_no_lx.sp    Switch delay without lx
* ==============================================================================
* fails  ctrl_lx_ns

Vvin   vin_ps   0       1.8
Vctl   ctrl     0       PWL(0 0 99.5n 0 100.5n 1.8 199.5n 1.8 200.5n 0)
Vsw    sw       0       PWL(0 -0.5 101.5n -0.5 102.5n 1.8 202.5n 1.8 203.5n -0.5)

.control
tran 0.05n 300n
let delay_from = 50e-9
.endc

.include $ROOT/benches/measure/switch_delay.sp
.end
