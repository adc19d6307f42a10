measure_model_linear: 80 mS with a 2 MHz roll-off, 1 mA standing at 2 mA of load
* ==============================================================================
* measure_model_linear.sp    Known admittance and standing current
* ==============================================================================
* A 12.5 ohm resistor in series with 6.37 nF gives a conductance whose real
* part is 80 mS x f^2/(f^2 + 2 MHz^2): 16 mS at 1 MHz and 69 mS at 5 MHz.
* expect standing_ma   1.0   0.001
* expect gout_1mhz_ms  16.0  0.3
* expect gout_5mhz_ms  69.0  0.5

* 1 mA of standing current and the 2 mA load both drawn through Vcore
Vsup   vin      0       1.8
Vcore  vin      core_vin 0
Rsink  core_vin 0       1.8k
Bload  core_vin 0       I = 2m

* 1 Mohm gives the load its DC path and adds 0.001 mS
Rdc    vout     0       1meg
Rs     vout     vs      12.5
Cs     vs       0       6.366n
Iload  vout     0       dc 2m ac 1

.include $ROOT/benches/measure/model_linear.sp
.end
