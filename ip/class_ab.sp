* ==============================================================================
* class_ab.sp    Class-AB output stage and its 1:200 replica
* ==============================================================================

.subckt class_ab vin gnd gate_p gate_n vout vsense

* ------------------------------------------------------------------------------
* Main and replica stages
* ------------------------------------------------------------------------------
* Main and replica share finger width (10 um pass, 5 um sink), so the 1:200
* ratio is set by finger count alone.

XMP   vout   gate_p vin  vin  sg13_hv_pmos w=10000u l=0.4u  ng=1000  $ 10 mm, 16 mA at ss with 0.9 V of drive
XMN   vout   gate_n gnd  gnd  sg13_hv_nmos w=3000u  l=0.45u ng=600   $ 3 mm, standing current near weak inversion
XMPR  vsense gate_p vin  vin  sg13_hv_pmos w=50u    l=0.4u  ng=5
XMNR  vsense gate_n gnd  gnd  sg13_hv_nmos w=15u    l=0.45u ng=3

.ends class_ab
