* ==============================================================================
* bias.sp    Bias lines mirrored from the 5 uA reference
* ==============================================================================
* The reference diode sits on iref, so iref is also the pmos gate line.
* Unit sources: sg13_hv_pmos w=4u l=1u on iref, sg13_hv_nmos w=2u l=1u on nb,
* 5 uA each.

.subckt bias vin gnd iref nb

* reference diode
XMP0  iref iref vin vin sg13_hv_pmos w=4u l=1u

* nmos line
XMP1  nb   iref vin vin sg13_hv_pmos w=4u l=1u
XMN0  nb   nb   gnd gnd sg13_hv_nmos w=2u l=1u

.ends bias
