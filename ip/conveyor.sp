* ==============================================================================
* conveyor.sp    Current conveyor from the replica drain to the comparator
* ==============================================================================
* x is the source of a common-gate device whose gate follows y through a
* matched diode, so x tracks y without a loop to slew. The offset is the
* difference of the two gate-source drops, within about 15 mV over the
* comparator band and about 130 mV at the full 75 uA.

.subckt conveyor vin gnd pb nb x y z

* ------------------------------------------------------------------------------
* x follower
* ------------------------------------------------------------------------------

* standing current of about 12 uA, keeps the common-gate device on to -10 uA
XMP0  x        pb       vin      vin  sg13_hv_pmos w=24u  l=2u   ng=4   $ long, to match XMP3 at a different drain voltage

* gate bias from y
XMP1  gate     gate     y        vin  sg13_hv_pmos w=4u   l=0.4u ng=2   $ two fingers of the common-gate device
XMN0  gate     nb       gnd      gnd  sg13_hv_nmos w=1u   l=1u          $ 2.5 uA, half unit

* common-gate device
XMP2  pass     gate     x        vin  sg13_hv_pmos w=28u  l=0.4u ng=14  $ 7:1 to XMP1, so x equals y near 18 uA

* ------------------------------------------------------------------------------
* z mirror
* ------------------------------------------------------------------------------

* cascodes on y hold both mirror drains at the same voltage
XMN1  pass     y        mirror   gnd  sg13_hv_nmos w=8u   l=0.45u ng=2  $ cascode
XMN2  z        y        copy     gnd  sg13_hv_nmos w=8u   l=0.45u ng=2  $ matched to XMN1
XMN3  mirror   pass     gnd      gnd  sg13_hv_nmos w=8u   l=0.5u  ng=2  $ 1:1 mirror
XMN4  copy     pass     gnd      gnd  sg13_hv_nmos w=8u   l=0.5u  ng=2  $ matched to XMN3

* standing current removal
* It is taken from z rather than from below the cascode, so the cascode
* always carries the standing current and stays fast near the falling trip.
* The comparator's input is a diode, so z stays below vin by a threshold.
XMP3  z        pb       vin      vin  sg13_hv_pmos w=24u  l=2u   ng=4   $ matched to XMP0

.ends conveyor
