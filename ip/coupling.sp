* ==============================================================================
* coupling.sp    Gate coupling capacitors of the output stage
* ==============================================================================
* Each capacitor returns its current through a common-gate device of the
* amplifier (comp_p, comp_n), so the gate moves Cc / C_gate times vout.
* They stand apart from class_ab so the drawn core holds only the unit array.

.subckt coupling vout comp_p comp_n

XCCP  vout   comp_p cap_cmim w=141u l=141u     $ 30 pF
XCCN  vout   comp_n cap_cmim w=90u  l=90u      $ 12 pF

.ends coupling
