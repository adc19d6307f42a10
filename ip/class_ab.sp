* ==============================================================================
* class_ab.sp    Main and 1:200 replica class-AB output stages
* ==============================================================================
* Main and replica share finger width (10 um) and length, so the ratio is set
* by finger count alone.

.subckt class_ab vin gnd gate_p gate_n vout vsense

* main stage
XMP   vout   gate_p vin vin sg13_hv_pmos w=4000u l=0.4u ng=400
* 4 mm: 15 mA at tt with the 1 V of drive that the gate shifter leaves
XMN   vout   gate_n gnd gnd sg13_hv_nmos w=400u  l=0.45u ng=200
* sink sized for load release, not for load

* replica stage, 1:200
XMPR  vsense gate_p vin vin sg13_hv_pmos w=20u   l=0.4u ng=2
XMNR  vsense gate_n gnd gnd sg13_hv_nmos w=2u    l=0.45u ng=1

.ends class_ab
