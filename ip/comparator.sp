* ==============================================================================
* comparator.sp    Hysteretic current comparator driving the buck switch
* ==============================================================================
* The cross-coupled pair carries twice the beta of the diodes, so with the
* 5 uA reference on in_p it trips at 10 uA rising and 2.5 uA falling on in_n.
* The reverse ratio, as given in "Design of an On-Chip Hybrid DC/DC Converter"
* (section III.D), makes a loop gain of 0.25 and no hysteresis.

.subckt comparator vin gnd nb in_p in_n out

* ------------------------------------------------------------------------------
* Decision circuit
* ------------------------------------------------------------------------------

* reference
XMN0  in_p     nb       gnd    gnd  sg13_hv_nmos w=2u   l=1u     $ 5 uA, one unit

* diodes
XMP0  in_p     in_p     vin    vin  sg13_hv_pmos w=1u   l=0.5u   $ unit beta, small for speed
XMP1  in_n     in_n     vin    vin  sg13_hv_pmos w=1u   l=0.5u   $ unit beta

* cross-coupled pair, two units each
XMP2  in_p     in_n     vin    vin  sg13_hv_pmos w=1u   l=0.5u   $ unit beta
XMP3  in_p     in_n     vin    vin  sg13_hv_pmos w=1u   l=0.5u   $ unit beta
XMP4  in_n     in_p     vin    vin  sg13_hv_pmos w=1u   l=0.5u   $ unit beta
XMP5  in_n     in_p     vin    vin  sg13_hv_pmos w=1u   l=0.5u   $ unit beta

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

* differential stage
* The tail starves while in_p sits low in the idle state. This is harmless and
* saves its current.
XMN1  mirror   in_p     tail   gnd  sg13_hv_nmos w=1u   l=0.45u  $ light load on the decision nodes
XMN2  diff     in_n     tail   gnd  sg13_hv_nmos w=1u   l=0.45u  $ matched to XMN1
XMP6  mirror   mirror   vin    vin  sg13_hv_pmos w=2u   l=0.4u   $ mirror load
XMP7  diff     mirror   vin    vin  sg13_hv_pmos w=2u   l=0.4u   $ matched to XMP6
XMN3  tail     nb       gnd    gnd  sg13_hv_nmos w=4u   l=1u     $ 10 uA, two units

* gain stage
XMP8  restore  diff     vin    vin  sg13_hv_pmos w=4u   l=0.4u   $ fast pull-up of restore
XMN4  restore  nb       gnd    gnd  sg13_hv_nmos w=4u   l=1u     $ 10 uA, two units

* inverter
XMP9  out      restore  vin    vin  sg13_hv_pmos w=2u   l=0.4u   $ 1.1 ns edge into 50 fF
XMN5  out      restore  gnd    gnd  sg13_hv_nmos w=1u   l=0.45u  $ 0.6 ns edge into 50 fF

.ends comparator
