* ==============================================================================
* ota.sp    Miller error amplifier with gate level shifters
* ==============================================================================

.subckt ota vin gnd pb nb ref fb vout gate_p gate_n

* tail
XMT   tail   pb    vin  vin  sg13_hv_pmos w=8u  l=1u
* two bias units, 10 uA

* input pair
XM1   d1     fb    tail vin  sg13_hv_pmos w=20u l=1u
XM2   o1     ref   tail vin  sg13_hv_pmos w=20u l=1u
* weak inversion at 5 uA; source near 1.3 V leaves 0.3 V for the tail at 1.6 V

* mirror load
XM3   d1     d1    gnd  gnd  sg13_hv_nmos w=4u  l=2u
XM4   o1     d1    gnd  gnd  sg13_hv_nmos w=4u  l=2u

* miller capacitor
XCC   vout   o1    cap_cmim w=82u l=82u
* 10 pF

* pass gate shifter
XMSP  gate_p pb    vin  vin  sg13_hv_pmos w=8u  l=1u
* two bias units, 10 uA, keep the pass-gate pole near 10 MHz
XMFP  gnd    o1    gate_p gate_p sg13_hv_pmos w=20u l=0.4u
* own well and wide, so the shift stays near 0.6 V and the pass sees 1 V of drive

* sink gate shifter
XMFN  vin    o1    gate_n gnd sg13_hv_nmos w=4u  l=0.45u
XMSN  gate_n nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
* one bias unit; the sink only wakes once o1 has lifted the pass gate to vin

* minimum load
XMBL1 vout   nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
XMBL2 vout   nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
XMBL3 vout   nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
XMBL4 vout   nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
XMBL5 vout   nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
XMBL6 vout   nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
XMBL7 vout   nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
XMBL8 vout   nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
XMBL9 vout   nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
XMBLA vout   nb    gnd  gnd  sg13_hv_nmos w=2u  l=1u
* 50 uA keeps the pass above 60 uA, so the output pole stays above 0.5 MHz at no load

.ends ota
