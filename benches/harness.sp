* ==============================================================================
* harness.sp    Shared whole-circuit test fixture
* ==============================================================================
* The deck supplies vsup (Vsup) and the load setting (Vset, amperes as volts),
* and drives release from the sequencer (sequencer.sp, after .param hold) or
* from a source (release_source.sp).

.include $ROOT/ip/bias.sp
.include $ROOT/ip/ota.sp
.include $ROOT/ip/class_ab.sp
.include $ROOT/ip/coupling.sp
.include $ROOT/ip/divider.sp
.include $ROOT/ip/conveyor.sp
.include $ROOT/ip/sense_core.sp
.include $ROOT/ip/comparator.sp
.include $ROOT/ip/level_shifter.sp
.include $ROOT/ip/power_stage.sp
.include $ROOT/ip/hybrid_supply.sp

* input supply
Rsup   vsup     vsup_r  0.1
Lsup   vsup_r   vin     1n

* logic rail and references
Vlog   vlogic   0       {vlogic}
Vref   vref_src 0       0.5
Rref   vref_src vref    1k
* Reference and load sinks fade out below a few hundred millivolts, as real
* ones do, so they never pull a node below ground while vin ramps from zero.
Biref  iref     0       I = 5u*(1 + tanh((v(iref) - 0.1)/0.03))/2
Rrefi  iref     0       10meg

* clock and sequencer inputs
Vclk   clk_src  0       PULSE(0 {vlogic} 0 1n 1n 49n 100n)
Rclk   clk_src  clk     100
Vrst   rst_n    0       PWL(0 0  50n 0  51n {vlogic})
Ven    en       0       {vlogic}

* macro, with the divider sensed at the load
* The loop bench gives Vkelvin an AC amplitude to inject in series with the
* divider. Its 120 kohm input keeps the injection error below 1% near the
* crossover, where the 500 pF sets the output impedance.
XDUT   vin vlogic 0 iref vref release vout lx kelvin hybrid_supply
Vkelvin kelvin  vout    0

* inductor, Q of 20 at 1 MHz
Lout   lx       lmid    22u
Rout   lmid     vout    6.91

* domain load
XCL    vout     0       cap_cmim w=577u l=577u
Bload  vout     0       I = v(load_set)*(1 + tanh((v(vout) - 0.3)/0.05))/2
