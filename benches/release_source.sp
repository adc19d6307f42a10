* ==============================================================================
* release_source.sp    Release from a source, in place of the sequencer
* ==============================================================================
* Steady-state benches drive release as the sequencer does with a hold of
* zero, three clock edges after reset. No XSPICE device is then in the deck,
* so ngspice keeps its default trtol instead of forcing it to 1.

Vrel   release_src 0        PWL(0 0  300n 0  301n {vlogic})
Rrel   release_src release  100
Crel   release     0        20f
