* ==============================================================================
* conveyor.sp    Current conveyor from the replica drain to the comparator
* ==============================================================================
* The pass device carries the x current straight into the z mirror, so the
* copy is fast, while a slower loop moves its gate to hold x at y.

.subckt conveyor vin gnd pb nb x y z

* ------------------------------------------------------------------------------
* x follower
* ------------------------------------------------------------------------------

* standing current, keeps the pass device on down to -5.5 uA of replica current
XMP0  x        pb     vin    vin  sg13_hv_pmos w=6u   l=1u     $ 7.5 uA, 1.5 units

* level shift and error amplifier
XMP1  shift    shift  x      x    sg13_hv_pmos w=4u   l=0.4u   $ small gates for a fast shift node
XMP2  gate     shift  y      y    sg13_hv_pmos w=4u   l=0.4u   $ matched to XMP1
XMN0  shift    nb     gnd    gnd  sg13_hv_nmos w=0.5u l=1u     $ 1.25 uA, quarter unit
XMN1  gate     nb     gnd    gnd  sg13_hv_nmos w=0.5u l=1u     $ matched to XMN0

* pass device
XMP3  pass     gate   x      x    sg13_hv_pmos w=40u  l=0.4u   $ weak inversion up to 20 uA

* loop compensation
XC0   comp     gnd    cap_cmim w=6u l=6u                       $ 55 fF
XR0   gate     comp   gnd    rppd w=0.5u l=120u                $ 61 kohm, zero near 47 MHz

* ------------------------------------------------------------------------------
* z mirror
* ------------------------------------------------------------------------------

* cascodes on y hold both mirror drains at the same voltage
XMN2  pass     y      mirror gnd  sg13_hv_nmos w=10u  l=0.45u  $ cascode
XMN3  z        y      copy   gnd  sg13_hv_nmos w=10u  l=0.45u  $ matched to XMN2
XMN4  mirror   pass   gnd    gnd  sg13_hv_nmos w=20u  l=1u     $ 0.8 V gate at 80 uA
XMN5  copy     pass   gnd    gnd  sg13_hv_nmos w=20u  l=1u     $ 1:1 copy

* standing current removal
* This is done below the cascode, not at z, because z rises close to vin
* while the comparator is idle and a pmos source there would lose its current.
XMP4  copy     pb     vin    vin  sg13_hv_pmos w=6u   l=1u     $ matched to XMP0
XMN6  copy     nb     gnd    gnd  sg13_hv_nmos w=0.5u l=1u     $ matched to XMN0

.ends conveyor
