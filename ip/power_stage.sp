* ==============================================================================
* power_stage.sp    Buck switches, drivers and zero-current detector
* ==============================================================================
* The armed latch is set by every pmos cycle and cleared by the zero-current
* detector, so the nmos switch stays off after a trip until the next pmos cycle.
* The detector is powered only while armed. It auto-zeroes its sense device on
* a hold capacitor while the pmos switch is on, because a plain pair would need
* a trip current of about 3 mA to stay clear of its own offset.

.subckt power_stage vin gnd pb nb vout ctrl enable lx

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

XPSW  lx         pg         vin        vin        sg13_hv_pmos w=6000u  l=0.4u   ng=600     $ 1.3 ohm at 1.8 V drive
XNSW  lx         ng         gnd        gnd        sg13_hv_nmos w=2000u  l=0.45u  ng=200     $ 1.2 ohm, a third of the pmos

* damping
XPDMP lx         damp       vout       vin        sg13_hv_pmos w=80u    l=0.4u   ng=8       $ 400 ohm at 1.2 V

* ------------------------------------------------------------------------------
* Request
* ------------------------------------------------------------------------------

XPRQ0 req_b      ctrl       vin        vin        sg13_hv_pmos w=8u     l=0.4u
XPRQ1 req_b      enable     vin        vin        sg13_hv_pmos w=2u     l=0.4u              $ narrow, since its bulk couples the vin ramp into enable
XNRQ0 req_b      ctrl       rq         gnd        sg13_hv_nmos w=8u     l=0.45u             $ req_b drives about 40 um of gates
XNRQ1 rq         enable     gnd        gnd        sg13_hv_nmos w=8u     l=0.45u
XPRQ2 req        req_b      vin        vin        sg13_hv_pmos w=4u     l=0.4u
XNRQ2 req        req_b      gnd        gnd        sg13_hv_nmos w=8u     l=0.45u             $ req gates the pmos request, about 60 um

* ------------------------------------------------------------------------------
* Pmos switch driver
* ------------------------------------------------------------------------------

* ng sense for the request; the taper's three stages cover the rest of the
* ng fall, so the pmos switch still waits for the nmos switch to open
XPNG0 ng_b       ng         vin        vin        sg13_hv_pmos w=24u    l=0.4u   ng=2       $ trips at 0.86 to 1.27 V, well above the nmos threshold
XNNG0 ng_b       ng         gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* request, once ng is low; the first stage of the taper
XPPC0 p1         req        vin        vin        sg13_hv_pmos w=24u    l=0.4u              $ starts the turn-off edge
XPPC1 p1         ng_b       vin        vin        sg13_hv_pmos w=4u     l=0.4u
XNPC1 p1         ng_b       pc         gnd        sg13_hv_nmos w=32u    l=0.45u             $ late input next to p1; wide for 3.5 ns from ctrl to lx at ss, 85 C
XNPC0 pc         req        gnd        gnd        sg13_hv_nmos w=32u    l=0.45u

* taper
XPPD2 p2         p1         vin        vin        sg13_hv_pmos w=96u    l=0.4u   ng=8
XNPD2 p2         p1         gnd        gnd        sg13_hv_nmos w=48u    l=0.45u  ng=4
XPPD3 pg         p2         vin        vin        sg13_hv_pmos w=320u   l=0.4u   ng=32      $ 8 pF gate
XNPD3 pg         p2         gnd        gnd        sg13_hv_nmos w=200u   l=0.45u  ng=20

* pg sense
XPPS0 p_on       pg         vin        vin        sg13_hv_pmos w=4u     l=0.4u              $ mid-supply trip
XNPS0 p_on       pg         gnd        gnd        sg13_hv_nmos w=2u     l=0.45u
XPPS1 p_off      p_on       vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNPS1 p_off      p_on       gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* ------------------------------------------------------------------------------
* Nmos switch driver
* ------------------------------------------------------------------------------

* armed, pmos off, no request, and lx low, timed out or already on
* n_on holds the switch on once it has closed, because lx then sits only a
* few millivolts below ground and lx_low would release it.
XPNC0 non_b      armed      vin        vin        sg13_hv_pmos w=6u     l=0.4u              $ wide for the four-high stack
XPNC1 non_b      p_off      vin        vin        sg13_hv_pmos w=6u     l=0.4u
XPNC2 non_b      req_b      vin        vin        sg13_hv_pmos w=12u    l=0.4u              $ starts the turn-on edge
XPNC3 non_b      lx_low     nc0        vin        sg13_hv_pmos w=6u     l=0.4u
XPNC4 nc0        timeout    nc4        vin        sg13_hv_pmos w=6u     l=0.4u
XPNC5 nc4        n_on       vin        vin        sg13_hv_pmos w=6u     l=0.4u
XNNC0 non_b      armed      nc1        gnd        sg13_hv_nmos w=6u     l=0.45u
XNNC1 nc1        p_off      nc2        gnd        sg13_hv_nmos w=6u     l=0.45u
XNNC2 nc2        req_b      nc3        gnd        sg13_hv_nmos w=6u     l=0.45u
XNNC3 nc3        lx_low     gnd        gnd        sg13_hv_nmos w=6u     l=0.45u
XNNC4 nc3        timeout    gnd        gnd        sg13_hv_nmos w=6u     l=0.45u
XNNC5 nc3        n_on       gnd        gnd        sg13_hv_nmos w=6u     l=0.45u

* taper
XPND1 n1         non_b      vin        vin        sg13_hv_pmos w=16u    l=0.4u              $ wide early stages, as in the pmos driver
XNND1 n1         non_b      gnd        gnd        sg13_hv_nmos w=12u    l=0.45u
XPND2 n2         n1         vin        vin        sg13_hv_pmos w=120u   l=0.4u   ng=12
XNND2 n2         n1         gnd        gnd        sg13_hv_nmos w=60u    l=0.45u  ng=6
XPND3 ng         n2         vin        vin        sg13_hv_pmos w=200u   l=0.4u   ng=20      $ 3 pF gate
XNND3 ng         n2         gnd        gnd        sg13_hv_nmos w=160u   l=0.45u  ng=16             $ fast turn-off, which the pmos waits for

* ng sense
XPNS0 n_off      ng         vin        vin        sg13_hv_pmos w=1u     l=0.4u
XNNS0 n_off      ng         gnd        gnd        sg13_hv_nmos w=8u     l=0.45u             $ trips near one threshold
XPNS1 n_on       n_off      vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNNS1 n_on       n_off      gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* lx below ground, common gate against a matched diode, powered while armed
* Its supply is kept apart from zsup, because its current changes with lx and
* would move the detector's current sources between hold and compare.
XPLS  lx_sup     armed_b    vin        vin        sg13_hv_pmos w=4u     l=0.4u
XNLSD lx_sup     armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XPLB0 lx_ref     pb         lx_sup     vin        sg13_hv_pmos w=4u     l=1u                $ 5 uA
XNLR  lx_ref     lx_ref     gnd        gnd        sg13_hv_nmos w=4u     l=0.45u             $ matches XNLS
XPLB1 lx_det     pb         lx_sup     vin        sg13_hv_pmos w=8u     l=1u     ng=2       $ 10 uA, so lx_det falls near 40 mV below ground
XNLS  lx_det     lx_ref     lx         gnd        sg13_hv_nmos w=4u     l=0.45u
XNLR0 lx_ref     armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNLD0 lx_det     armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

XPLX0 lx_low     lx_det     lx0        vin        sg13_hv_pmos w=4u     l=0.4u
XPLX1 lx0        armed_b    vin        vin        sg13_hv_pmos w=4u     l=0.4u
XNLX0 lx_low     lx_det     gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNLX1 lx_low     armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* ------------------------------------------------------------------------------
* Timers
* ------------------------------------------------------------------------------

* dead-time limit, 10 ns after p_off
XPTD0 dead_ramp  p_off      vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNTD0 dead_ramp  p_off      dead_tail  gnd        sg13_hv_nmos w=2u     l=0.45u
XNTD1 dead_tail  nb         gnd        gnd        sg13_hv_nmos w=2u     l=1u                $ 5 uA
XCTD  dead_ramp  gnd                              cap_cmim     w=5u     l=5u                $ 10 ns at 5 uA
XPTD2 timeout    dead_ramp  vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNTD2 timeout    dead_ramp  gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* zero-current blanking, 10 ns after ng
XPBK0 blank_head pb         vin        vin        sg13_hv_pmos w=4u     l=1u                $ 5 uA
XPBK1 blank      n_off      blank_head vin        sg13_hv_pmos w=2u     l=0.4u
XNBK1 blank      n_off      gnd        gnd        sg13_hv_nmos w=2u     l=0.45u
XCBK  blank      gnd                              cap_cmim     w=5u     l=5u                $ 10 ns at 5 uA
XPBK2 blank_b    blank      vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNBK2 blank_b    blank      gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* idle limit, 0.7 to 0.9 us without a request
* Clears the armed latch and the detector hold, so that hold and idle have one
* state, also in DC. The inductor current set up by the longest pmos phase has
* decayed through the nmos well before it expires. A request charges the ramp
* and idle discharges it, so it starts expired at power-up.
XPIT1 idle_ramp  req_b      vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNIT1 idle_ramp  req_b      idle_tail  gnd        sg13_hv_nmos w=1u     l=0.45u
XNIT0 idle_tail  nb         gnd        gnd        sg13_hv_nmos w=1u     l=4u                $ about 0.6 uA
XCIT  idle_ramp  gnd                              cap_cmim     w=18u    l=18u               $ 0.55 pF
XPIT2 idle       idle_ramp  vin        vin        sg13_hv_pmos w=1u     l=2u                $ long, to limit the crossover current on the slow ramp
XNIT2 idle       idle_ramp  gnd        gnd        sg13_hv_nmos w=1u     l=2u

* ------------------------------------------------------------------------------
* Armed latch
* ------------------------------------------------------------------------------

* trip once unblanked and lx is no longer below the threshold
XPZT0 trip       blank_b    trip0      vin        sg13_hv_pmos w=4u     l=0.4u
XPZT1 trip0      lx_neg     vin        vin        sg13_hv_pmos w=4u     l=0.4u
XNZT0 trip       blank_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNZT1 trip       lx_neg     gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* set by the pmos gate, cleared by the trip or the idle limit
XPAL0 armed      trip       al0        vin        sg13_hv_pmos w=6u     l=0.4u
XPAL1 al0        armed_b    al2        vin        sg13_hv_pmos w=6u     l=0.4u
XPAL4 al2        idle       vin        vin        sg13_hv_pmos w=6u     l=0.4u
XNAL0 armed      trip       gnd        gnd        sg13_hv_nmos w=3u     l=0.45u             $ wide, clears the loaded node in about 1 ns
XNAL1 armed      armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNAL4 armed      idle       gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XPAL2 armed_b    p_on       al1        vin        sg13_hv_pmos w=4u     l=0.4u
XPAL3 al1        armed      vin        vin        sg13_hv_pmos w=4u     l=0.4u
XNAL2 armed_b    p_on       gnd        gnd        sg13_hv_nmos w=2u     l=0.45u
XNAL3 armed_b    armed      gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* Load on both latch nodes, so that a 0.5 ns step keeps Newton's matrix
* regular through a flip: 1.5 C/h must exceed the cross-coupled pair's
* 250 uS at mid-rail, as on the comparator's decision nodes.
XCAL  armed      gnd                              cap_cmim     w=7.3u   l=7.3u              $ 80 fF, with about 25 fF of gates
XCALB armed_b    gnd                              cap_cmim     w=5.16u  l=5.16u             $ 40 fF, with about 45 fF of gates

* damping gate, on while disarmed
XPDG0 damp       armed_b    vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNDG0 damp       armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* ------------------------------------------------------------------------------
* Zero-current detector
* ------------------------------------------------------------------------------

* supply
XPZS  zsup       armed_b    vin        vin        sg13_hv_pmos w=10u    l=0.4u              $ 30 uA with little drop
XNZS  zsup       armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* auto-zero while the pmos switch is on and requested, so that the hold opens
* before lx moves
XPAZ0 az         armed_b    az0        vin        sg13_hv_pmos w=2u     l=0.4u
XPAZ1 az0        req_b      az1        vin        sg13_hv_pmos w=2u     l=0.4u
XPAZ3 az1        p_off      vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNAZ0 az         armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNAZ1 az         req_b      gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNAZ3 az         p_off      gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XPAZ2 az_b       az         vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNAZ2 az_b       az         gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* source ground, released after the hold switch opens
XPGD0 src_gnd_b  armed_b    src_gnd0   vin        sg13_hv_pmos w=2u     l=0.4u
XPGD1 src_gnd0   az         vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNGD0 src_gnd_b  armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNGD1 src_gnd_b  az         gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XPGD2 src_gnd    src_gnd_b  vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNGD2 src_gnd    src_gnd_b  gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* sense source to lx once unblanked, so that lx swings stay off the hold
XPCM0 cmp        blank_b    cm0        vin        sg13_hv_pmos w=4u     l=0.4u
XPCM1 cm0        req        cm1        vin        sg13_hv_pmos w=4u     l=0.4u
XPCM2 cm1        armed_b    vin        vin        sg13_hv_pmos w=4u     l=0.4u
XNCM0 cmp        blank_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNCM1 cmp        req        gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNCM2 cmp        armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* preset to lx below threshold between hold and compare
XPPR0 pre        armed_b    pr0        vin        sg13_hv_pmos w=4u     l=0.4u
XPPR1 pr0        az         pr1        vin        sg13_hv_pmos w=4u     l=0.4u
XPPR2 pr1        cmp        vin        vin        sg13_hv_pmos w=4u     l=0.4u
XNPR0 pre        armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNPR1 pre        az         gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNPR2 pre        cmp        gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* cascode bias
XPZB0 vcas       pb         zsup       vin        sg13_hv_pmos w=4u     l=1u                $ 5 uA
XNZC0 vcas       vcas       gnd        gnd        sg13_hv_nmos w=1u     l=1u                $ drain near 0.2 V

* common-gate sense, threshold set by 20 uA in a scaled copy of the nmos switch
XPZB1 c1         pb         zsup       vin        sg13_hv_pmos w=16u    l=1u     ng=2       $ 20 uA
XNZC  c1         vcas       drain      gnd        sg13_hv_nmos w=8u     l=0.45u             $ keeps c1 swing off the sense drain
XNZM  drain      hold       src        gnd        sg13_hv_nmos w=40u    l=1u     ng=4       $ weak inversion at 20 uA
XCZH  hold       gnd                              cap_cmim     w=40u    l=40u               $ 2.4 pF against switch charge
XNZH  c1         az         hold       gnd        sg13_hv_nmos w=1u     l=0.45u             $ pair passes the mid-supply hold level at ss_cold
XPZH  c1         az_b       hold       vin        sg13_hv_pmos w=2u     l=0.4u
XNZR  hold       idle       gnd        gnd        sg13_hv_nmos w=1u     l=0.45u             $ clears the hold once idle
XNZG  src        src_gnd    gnd        gnd        sg13_hv_nmos w=10u    l=0.45u             $ matches XNZL
XNZD  src        vin        src_r      gnd        sg13_hv_nmos w=30u    l=0.45u  ng=3       $ 1/67 of XNSW, so the threshold is 1.3 mA at every corner
XNZL  src_r      cmp        lx         gnd        sg13_hv_nmos w=10u    l=0.45u
XNZP  c1         pre        gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* second stage
XPZB5 c2         pb         zsup       vin        sg13_hv_pmos w=4u     l=1u                $ 5 uA
XNZ2  c2         c1         gnd        gnd        sg13_hv_nmos w=4u     l=0.45u             $ trips below the hold level
XNZ3  c2         armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XNZ4  c1         armed_b    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

XPZO0 lx_negb    c2         vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNZO0 lx_negb    c2         gnd        gnd        sg13_hv_nmos w=1u     l=0.45u
XPZO1 lx_neg     lx_negb    vin        vin        sg13_hv_pmos w=2u     l=0.4u
XNZO1 lx_neg     lx_negb    gnd        gnd        sg13_hv_nmos w=1u     l=0.45u

* ------------------------------------------------------------------------------
* Step-control loads
* ------------------------------------------------------------------------------
* A 0.5 ns step that lands on the detector's output edge left Newton's iterate
* unbounded on these nodes at ngspice's default reltol (design notes 1.47).
* The detector's output chain gets 20 fF, the series-stack nodes 10 fF.

XCZN0 lx_negb    gnd                              cap_cmim     w=3.65u  l=3.65u
XCZN1 lx_neg     gnd                              cap_cmim     w=3.65u  l=3.65u
XCZT  trip       gnd                              cap_cmim     w=3.65u  l=3.65u

XCS0  trip0      gnd                              cap_cmim     w=2.6u   l=2.6u
XCS1  al0        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS2  al1        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS3  al2        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS4  nc0        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS5  nc1        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS6  nc2        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS7  nc3        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS8  nc4        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS9  pr0        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS10 pr1        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS11 cm0        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS12 cm1        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS13 az0        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS14 az1        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS15 src_gnd0   gnd                              cap_cmim     w=2.6u   l=2.6u
XCS16 lx0        gnd                              cap_cmim     w=2.6u   l=2.6u
XCS17 pc         gnd                              cap_cmim     w=2.6u   l=2.6u

.ends power_stage
