* ==============================================================================
* divider.sp    Feedback divider, 1.2 V from the 0.5 V reference
* ==============================================================================
* Twelve equal rppd units, seven over five, so the ratio is exactly 1.4 and
* tracks over process and temperature. About 10 uA at 1.2 V.
*
* A feed-forward capacitor across the upper leg puts a zero near the
* regulator's crossover at light load, where the output pole sits lowest and
* the phase margin of the regulator alone was 44 degrees.

.subckt divider vout fb gnd

* upper leg
XRU1  vout  nu1   gnd  rppd w=0.5u l=18u
XRU2  nu1   nu2   gnd  rppd w=0.5u l=18u
XRU3  nu2   nu3   gnd  rppd w=0.5u l=18u
XRU4  nu3   nu4   gnd  rppd w=0.5u l=18u
XRU5  nu4   nu5   gnd  rppd w=0.5u l=18u
XRU6  nu5   nu6   gnd  rppd w=0.5u l=18u
XRU7  nu6   fb    gnd  rppd w=0.5u l=18u

* feed-forward, zero at 1/(2 pi 70 kohm 1 pF), about 2.3 MHz; pole about 5.5 MHz
XCFF  vout  fb    cap_cmim w=25.8u l=25.8u                    $ 1.0 pF

* lower leg
XRL1  fb    nl1   gnd  rppd w=0.5u l=18u
XRL2  nl1   nl2   gnd  rppd w=0.5u l=18u
XRL3  nl2   nl3   gnd  rppd w=0.5u l=18u
XRL4  nl3   nl4   gnd  rppd w=0.5u l=18u
XRL5  nl4   gnd   gnd  rppd w=0.5u l=18u

.ends divider
