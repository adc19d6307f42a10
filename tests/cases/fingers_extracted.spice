* sense_core, extracted by Magic (hand-written test input)
.subckt pair vin gnd g out
X0 gnd gnd gnd gnd sg13_hv_nmos ad=0.38p pd=2.38u as=0.2n ps=2m w=2u l=0.45u pre_layout=0
X1 vin g out vin sg13_hv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.4u pre_layout=0
X2 out g vin vin sg13_hv_pmos ad=3p pd=30u as=4p ps=40u w=10u l=0.4u pre_layout=0
X3 out g gnd gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X4 out g vin vin sg13_hv_pmos ad=1p pd=10u as=1p ps=10u w=10u l=1u pre_layout=0
Cw0 out g 1.5e-15
.ends pair
