* ==============================================================================
* ota.sp    Folded-cascode error amplifier and sink-gate drive
* ==============================================================================
* fb sits on the diode side of the load mirror: fb up, gate_p up, vout down.

.subckt ota vin gnd pb nb ref fb gate_p gate_n comp_p comp_n

* ------------------------------------------------------------------------------
* Pass-gate amplifier
* ------------------------------------------------------------------------------

* tail bias, a local diode at a quarter of the bias line's density so the
* tail keeps its headroom at 1.6 V
XMTB  pt     nb     gnd    gnd  sg13_hv_nmos w=4u   l=1u    ng=2    $ 10 uA
XMTD  pt     pt     vin    vin  sg13_hv_pmos w=64u  l=1u    ng=8

* tail and input pair
XMT   tail   pt     vin    vin  sg13_hv_pmos w=384u l=1u    ng=48   $ 60 uA
XM1   fold1  fb     tail   vin  sg13_hv_pmos w=240u l=1u    ng=12
XM2   comp_p ref    tail   vin  sg13_hv_pmos w=240u l=1u    ng=12

* folding sinks, a fixed part and a part that follows the standing current
XMB1  fold1  nb     gnd    gnd  sg13_hv_nmos w=20u  l=1u    ng=10   $ 50 uA
XMB2  comp_p nb     gnd    gnd  sg13_hv_nmos w=20u  l=1u    ng=10
XMB1X fold1  an     gnd    gnd  sg13_hv_nmos w=300u l=2u    ng=30   $ strong inversion and 2 um long, so the pair matches
XMB2X comp_p an     gnd    gnd  sg13_hv_nmos w=300u l=2u    ng=30

* adaptive folding bias, 10 (I_q / 43 - 7.5 uA) from a sink replica on the
* filtered servo node, copied into a long diode. Folding sinks gated from
* the servo node itself were short and in weak inversion, and their mismatch
* alone gave 48 mV of output offset sigma.
XRXF  x      xf     gnd    rppd w=0.5u l=175u                 $ 100 kohm
XCXF  xf     gnd    cap_cmim w=45u  l=45u                     $ 3 pF, 530 kHz
XMAR  ar     xf     gnd    gnd  sg13_hv_nmos w=70u  l=0.45u ng=14
XMAL  sa     pb     vin    vin  sg13_hv_pmos w=64u  l=1u    ng=8    $ 80 uA, caps the folding current at power-up
XMAD  ar     ar     sa     vin  sg13_hv_pmos w=20u  l=2u
XMAM  an     ar     sa     vin  sg13_hv_pmos w=20u  l=2u
XMAN  an     an     gnd    gnd  sg13_hv_nmos w=30u  l=2u    ng=3
XMAO  an     nb     gnd    gnd  sg13_hv_nmos w=3u   l=1u           $ 7.5 uA off the top, trims the no-load current

* cascodes, XMC2 also returns the pass-gate coupling current. Its source
* impedance and the 30 pF coupling capacitor set a pole just below the pass
* inner loop's crossover at 15 mA, so it is 640 um wide.
XMC1  top1   vcn    fold1  gnd  sg13_hv_nmos w=640u l=0.45u ng=64   $ matched to XMC2, so both folding nodes sit alike
XMC2  gate_p vcn    comp_p gnd  sg13_hv_nmos w=640u l=0.45u ng=64

* cascode bias. XCVN holds vcn, because the coupling current otherwise drags
* it through the gate-source capacitance and the common-gate sources follow a
* quarter of the output swing.
XMCB  vcn    pb     vin    vin  sg13_hv_pmos w=4u   l=1u
XMCD  vcs    vcn    gnd    gnd  sg13_hv_nmos w=1.7u l=4u           $ 1.7 um keeps the wide XMC1 saturated at ss, 85 C
XCVN  vcn    gnd    cap_cmim w=45u  l=45u                     $ 3 pF

* cascode line of the sink coupling, set below vcn by XMCD's current in XRCS
XRCS  vcn    vcs    gnd    rppd w=0.5u l=63u                  $ 33 kohm, 0.15 to 0.18 V
XCVS  vcs    gnd    cap_cmim w=26u  l=26u                     $ 1 pF

* load mirror
XMP1  top1   top1   vin    vin  sg13_hv_pmos w=400u l=2u    ng=16
XMP2  gate_p top1   vin    vin  sg13_hv_pmos w=400u l=2u    ng=16

* ------------------------------------------------------------------------------
* Sink-gate coupling
* ------------------------------------------------------------------------------

* The sink gate sits as low as 0.50 V at 15 mA (ff, 85 C), which must hold
* both saturation voltages of XMCN and XMNB. XMNB therefore runs from its own
* diode at a quarter of nb's density, XMCN is wide and its gate sits on vcs.
XMLS  nl     pb     vin    vin  sg13_hv_pmos w=2u   l=1u             $ 2.6 uA
XMLD  nl     nl     gnd    gnd  sg13_hv_nmos w=4.5u l=1u
XMNB  comp_n nl     gnd    gnd  sg13_hv_nmos w=48u  l=1u    ng=12   $ 26 uA, as it ran from nb
XMCN  gate_n vcs    comp_n gnd  sg13_hv_nmos w=48u  l=0.45u ng=12
XMNT  gate_n pn     vin    vin  sg13_hv_pmos w=46.5u l=2u   ng=3    $ 3% short of the bottom

* top current copied from a third of the bottom at the same drain voltage.
* The top is kept a little short, so the residue is drawn out of the servo's
* diode through XRN, where the servo can make it up. A residue of 1.5 uA
* into the diode held the sink at 4 mA.
XMNC  nc     nl     gnd    gnd  sg13_hv_nmos w=16u  l=1u    ng=4
XMNK  pn     vcs    nc     gnd  sg13_hv_nmos w=16u  l=0.45u ng=4
XMND  pn     pn     vin    vin  sg13_hv_pmos w=16u  l=2u

* ------------------------------------------------------------------------------
* Standing-current servo
* ------------------------------------------------------------------------------
* y integrates a fifth of the sink replica current against 0.11 of the pass
* replica current and a floor, so the standing current follows the pass
* current's average over a few microseconds. XMQL limits the pass share,
* which holds the standing current below 1.5 mA at high load.

* pass replica, 1:100, with the floor added
XMPQ  q      gate_p vin    vin  sg13_hv_pmos w=100u l=0.4u  ng=10
XMFL  q      pb     vin    vin  sg13_hv_pmos w=2.4u l=2u    $ floor, 0.2 mA at no load
XMQD  q      q      gnd    gnd  sg13_hv_nmos w=25u  l=2u
XMQM  ql     q      gnd    gnd  sg13_hv_nmos w=2.8u l=2u

* clamp in the drain, so it never degenerates the mirror below its limit
XMQL  y      nb     ql     gnd  sg13_hv_nmos w=2.5u l=2u

* sink replica, 1:100, with a shared limit that caps how fast y can rise
* after the supply ramp
XMNS  s      gate_n gnd    gnd  sg13_hv_nmos w=30u  l=0.45u ng=6
XMSL  sv     pb     vin    vin  sg13_hv_pmos w=20u  l=1u             $ 25 uA, 2 mA of sink
XMSD  s      s      sv     vin  sg13_hv_pmos w=20u  l=2u
XMSM  y      s      sv     vin  sg13_hv_pmos w=4u   l=2u

* integrator, held to ground so the servo starts from a strong sink
XCY   y      gnd    cap_cmim w=52u  l=52u                     $ 4 pF

* sink bias
XMXL  xs     pb     vin    vin  sg13_hv_pmos w=12u  l=1u             $ 15 uA, limits the sink at power-up
XMX   x      y      xs     vin  sg13_hv_pmos w=8u   l=4u
XMXD  x      x      gnd    gnd  sg13_hv_nmos w=5u   l=0.45u         $ 1:600
XRN   x      gate_n gnd    rppd w=0.5u l=52u                  $ 30 kohm, isolates the gate above 400 kHz

.ends ota
