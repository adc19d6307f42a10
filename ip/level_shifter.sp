* ==============================================================================
* level_shifter.sp    Release from the logic rail to the vin domain
* ==============================================================================
* A keeper gated by in holds xb at vin while in is low, with or without
* vlogic, so out has a single low state through a vin ramp. Its leakage
* against MN1 is the only static current, and only while in is high.
* Below about 0.7 V of vin every device is off and the nodes follow vin through
* their junction capacitance. CHLD ties out to ground so it stays low there.

.subckt level_shifter vin vlogic gnd in out

* input inverter on vlogic
XMPI  inb  in   vlogic vlogic sg13_hv_pmos w=2u   l=0.4u   $ drives the MN2 gate
XMNI  inb  in   gnd    gnd    sg13_hv_nmos w=1u   l=0.45u

* pull-down pair
XMN1  xb   in   gnd    gnd    sg13_hv_nmos w=6u   l=0.45u  $ 20x MP1 at 1.08 V gate, ss -20 C
XMN2  x    inb  gnd    gnd    sg13_hv_nmos w=6u   l=0.45u  $ 20x MP2 at 1.08 V gate, ss -20 C

* cross-coupled loads
XMP1  xb   x    vin    vin    sg13_hv_pmos w=0.5u l=2u     $ weak, 7 uA at 2 V source-gate
XMP2  x    xb   vin    vin    sg13_hv_pmos w=0.5u l=2u     $ weak, 7 uA at 2 V source-gate

* power-up keeper and x pull-down
XMPK  xb   in   vin    vin    sg13_hv_pmos w=0.3u l=10u    $ 23 nA at 0.92 V source-gate, ss -20 C
XMN3  x    xb   gnd    gnd    sg13_hv_nmos w=1u   l=0.45u  $ holds x low without vlogic

* output buffer
XMP4  xo   x    vin    vin    sg13_hv_pmos w=1u   l=0.4u
XMN4  xo   x    gnd    gnd    sg13_hv_nmos w=0.5u l=0.45u
XMP5  out  xo   vin    vin    sg13_hv_pmos w=4u   l=0.4u   $ drives the 50 fF enable load
XMN5  out  xo   gnd    gnd    sg13_hv_nmos w=2u   l=0.45u
XCHLD out  gnd                cap_cmim     w=10u  l=10u    $ 0.15 pF, ten times the coupling to vin

.ends level_shifter
