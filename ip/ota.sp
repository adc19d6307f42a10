* ==============================================================================
* ota.sp    Folded-cascode error amplifier driving the pass gate
* ==============================================================================
* o1 is the pass gate itself, so the pass sees up to vin - 0.2 V of drive
* at 1.6 V. fb sits on the diode side of the load mirror: fb up, o1 up,
* vout down.

.subckt ota vin gnd pb nb ref fb vout gate_p gate_n

* tail
XMT   tail   pb     vin   vin   sg13_hv_pmos w=8u  l=1u
* two bias units, 10 uA

* input pair
XM1   fold1  fb     tail  vin   sg13_hv_pmos w=20u l=1u
XM2   fold2  ref    tail  vin   sg13_hv_pmos w=20u l=1u
* weak inversion at 5 uA; source near 1.35 V leaves 0.25 V for the tail at 1.6 V

* folding sinks
XMB1  fold1  nb     gnd   gnd   sg13_hv_nmos w=4u  l=1u
XMB2  fold2  nb     gnd   gnd   sg13_hv_nmos w=4u  l=1u
* two bias units each, 10 uA, so each cascode carries 5 uA

* cascodes
XMC1  top1   vcn    fold1 gnd   sg13_hv_nmos w=4u  l=1u
XMC2  gate_p vcn    fold2 gnd   sg13_hv_nmos w=4u  l=1u

* cascode bias
XMCB  vcn    pb     vin   vin   sg13_hv_pmos w=4u  l=1u
XMCD  vcn    vcn    gnd   gnd   sg13_hv_nmos w=1u  l=4u
* long diode: vcn sits about 0.2 V above the cascode gate-source drop

* load mirror
XMP1  top1   top1   vin   vin   sg13_hv_pmos w=8u  l=2u
XMP2  gate_p top1   vin   vin   sg13_hv_pmos w=8u  l=2u
* long, for gain; the output reaches vin - 0.15 V to turn the pass off

* miller capacitor
XCC   vout   gate_p cap_cmim w=82u l=82u
* 10 pF

* sink gate shifter
XMFN  vin    gate_p shift gnd   sg13_hv_nmos w=4u  l=0.45u
XMFD  shift  shift  gate_n gnd  sg13_hv_nmos w=4u  l=0.45u
XMSN  gate_n nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
* two gate-source drops below the pass gate, so the sink only wakes once the
* pass is nearly off and never carries a standing current with it

* minimum load
XMBL1 vout   nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
XMBL2 vout   nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
XMBL3 vout   nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
XMBL4 vout   nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
XMBL5 vout   nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
XMBL6 vout   nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
XMBL7 vout   nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
XMBL8 vout   nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
XMBL9 vout   nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
XMBLA vout   nb     gnd   gnd   sg13_hv_nmos w=2u  l=1u
* 50 uA keeps the pass above 60 uA, so the output pole stays near 0.5 MHz at no load

.ends ota
