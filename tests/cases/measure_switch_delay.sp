measure_switch_delay: ctrl to lx 2.11 ns rising and 2.89 ns falling
* ==============================================================================
* measure_switch_delay.sp    Known delays from ctrl to lx
* ==============================================================================
* lx swings from -0.5 to 1.8 V in 1 ns, so it crosses 0.9 V 0.609 ns into its
* rising edge and 0.391 ns into its falling edge. An earlier cycle with 5 ns
* each way lies before delay_from and must be skipped.
* expect ctrl_lx_on_ns   2.109  0.02
* expect ctrl_lx_off_ns  2.891  0.02
* expect ctrl_lx_ns      2.891  0.02

Vvin   vin_ps   0       1.8
Vctl   ctrl     0       PWL(0 0 19.5n 0 20.5n 1.8 29.5n 1.8 30.5n 0
+                           99.5n 0 100.5n 1.8 199.5n 1.8 200.5n 0)
Vlx    lx       0       PWL(0 -0.5 24.5n -0.5 25.5n 1.8 34.5n 1.8 35.5n -0.5
+                           101.5n -0.5 102.5n 1.8 202.5n 1.8 203.5n -0.5)

.control
tran 0.05n 300n
let delay_from = 50e-9
.endc

.include $ROOT/benches/measure/switch_delay.sp
.end
