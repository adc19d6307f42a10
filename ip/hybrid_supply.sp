* ==============================================================================
* hybrid_supply.sp    Linear-assisted 1.2 V supply macro
* ==============================================================================

.subckt hybrid_supply vin vlogic gnd iref vref release vout lx kelvin

* bias
XBIAS  vin gnd iref nb                         bias

* linear regulator
XOTA   vin gnd iref nb vref fb gate_p gate_n comp_p comp_n ota
XCPL   vout comp_p comp_n                       coupling
XDIV   kelvin fb gnd                            divider

* output stage, replica and conveyor, drawn as one core
XCORE  vin gnd gate_p gate_n vout iref nb sense sense_core

* current sense
XCMP   vin gnd nb in_p sense ctrl               comparator

* switch
XLS    vin vlogic gnd release enable            level_shifter
XPWR   vin gnd iref nb vout ctrl enable lx      power_stage

* input decoupling
XCIN   vin    cin     cap_cmim w=365u l=365u
XRIN   cin    gnd gnd rppd w=60u l=0.5u
* 200 pF takes the switch edges off the supply bond wire; the 2 ohm in series
* damps its resonance with the 1 nH wire

* wire loads between blocks; the core's own come from its extraction
XWVO   vout   gnd cparasitic c=400f
XWLX   lx     gnd cparasitic c=300f
XWGP   gate_p gnd cparasitic c=100f
XWSN   sense  gnd cparasitic c=30f
XWIP   in_p   gnd cparasitic c=30f
XWFB   fb     gnd cparasitic c=20f
XWKV   kelvin gnd cparasitic c=20f
XWCT   ctrl   gnd cparasitic c=30f

.ends hybrid_supply
