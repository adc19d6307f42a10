* ==============================================================================
* comparator.sp    Hysteretic current comparator driving the buck switch
* ==============================================================================
* The cross-coupled pair carries about twice the beta of the diodes, so with
* the 5 uA reference on in_p it trips at 10 uA rising and 2.5 uA falling on
* in_n. The reverse ratio, as given in "Design of an On-Chip Hybrid DC/DC
* Converter" (section III.D), makes a loop gain of 0.25 and no hysteresis.
*
* The pair sits on two small internal nodes, fed by 1:2 mirrors of the input
* diodes, so the sense wire on in_n never has to swing a threshold.

.subckt comparator vin gnd nb in_p in_n out

* ------------------------------------------------------------------------------
* Input diodes
* ------------------------------------------------------------------------------

XMN0  in_p     nb       gnd      gnd  sg13_hv_nmos w=2u   l=1u     $ 5 uA, one unit
XMP0  in_p     in_p     vin      vin  sg13_hv_pmos w=2u   l=0.5u   $ reference diode
XMP1  in_n     in_n     vin      vin  sg13_hv_pmos w=2u   l=0.5u   $ matched to XMP0, low impedance for the sense wire

* ------------------------------------------------------------------------------
* Mirrors into the decision nodes
* ------------------------------------------------------------------------------

* gain of 2 on both sides, so the trip ratio still rests on the pair alone
XMP2  ref      in_p     vin      vin  sg13_hv_pmos w=2u   l=0.5u   $ matched to XMP0
XMP3  ref      in_p     vin      vin  sg13_hv_pmos w=2u   l=0.5u   $ matched to XMP0
XMP4  sense    in_n     vin      vin  sg13_hv_pmos w=2u   l=0.5u   $ matched to XMP1
XMP5  sense    in_n     vin      vin  sg13_hv_pmos w=2u   l=0.5u   $ matched to XMP1

* ------------------------------------------------------------------------------
* Decision pair
* ------------------------------------------------------------------------------

* Each decision node carries 40 fF on top of its 9 fF of device capacitance,
* against up to 130 uS of negative conductance near either trip. Device
* capacitance alone left ngspice's Newton matrix almost singular at a flip
* for any step above 100 ps, and whole-circuit runs stopped there. With 49 fF
* a 0.5 ns step stays regular (1.5 C/h = 147 uS), at a cost of about 1.5 ns
* of delay.

* diodes
XMN1  ref      ref      gnd      gnd  sg13_hv_nmos w=0.5u l=0.45u  $ unit beta, small for speed
XMN2  sense    sense    gnd      gnd  sg13_hv_nmos w=0.5u l=0.45u  $ unit beta

* decision-node capacitors
XCDR  ref      gnd      cap_cmim w=5.16u l=5.16u                     $ 40 fF
XCDS  sense    gnd      cap_cmim w=5.16u l=5.16u                     $ 40 fF

* cross-coupled pair
* The low node of the pair sits near a threshold, so the cross device on it is
* in triode at the trip and sinks less than its beta suggests. Both halves are
* widened past two units to put the trips back on 10 and 2.5 uA.
XMN3  ref      sense    gnd      gnd  sg13_hv_nmos w=0.62u l=0.45u $ sets the falling trip
XMN4  ref      sense    gnd      gnd  sg13_hv_nmos w=0.62u l=0.45u $ matched to XMN3
XMN5  sense    ref      gnd      gnd  sg13_hv_nmos w=0.55u l=0.45u $ sets the rising trip
XMN6  sense    ref      gnd      gnd  sg13_hv_nmos w=0.55u l=0.45u $ matched to XMN5

* ------------------------------------------------------------------------------
* Clamp of the reference node
* ------------------------------------------------------------------------------

* While the switch runs, ref is the low node, and the cross devices would pull
* it to ground. The follower holds it a few hundred millivolts below its on
* level, so the falling trip starts from there. It conducts only below that
* level, but near the trip it still raises the falling trip point by a few
* tenths of a microampere. At ss and -20 C the stack runs out of headroom and
* the clamp sits lower.
XMP6  clamp    in_p     vin      vin  sg13_hv_pmos w=1u   l=0.5u   $ 2.5 uA
XMN7  clamp    clamp    stack    gnd  sg13_hv_nmos w=12u  l=0.45u  $ two wide diodes set the level
XMN8  stack    stack    gnd      gnd  sg13_hv_nmos w=12u  l=0.45u
XMN9  vin      clamp    ref      gnd  sg13_hv_nmos w=2u   l=0.45u  $ follower

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

* current comparison of the two decision nodes
* The mirror diode keeps 5 uA of its own, so it never swings from cut-off.
XMN10 mirror   ref      gnd      gnd  sg13_hv_nmos w=1u   l=0.45u  $ twice the diode current
XMN11 diff     sense    gnd      gnd  sg13_hv_nmos w=1u   l=0.45u  $ matched to XMN10
XMN12 mirror   nb       gnd      gnd  sg13_hv_nmos w=2u   l=1u     $ 5 uA, one unit
XMN13 diff     nb       gnd      gnd  sg13_hv_nmos w=2u   l=1u     $ matched to XMN12
XMP7  mirror   mirror   vin      vin  sg13_hv_pmos w=2u   l=0.4u
XMP8  diff     mirror   vin      vin  sg13_hv_pmos w=2u   l=0.4u   $ matched to XMP7

* inverter
XMP9  out      diff     vin      vin  sg13_hv_pmos w=2u   l=0.4u   $ about 1 ns edge into the request gate and its wire
XMN14 out      diff     gnd      gnd  sg13_hv_nmos w=1u   l=0.45u

.ends comparator
