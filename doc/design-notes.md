# Design notes

## 1 Failures met during design

Each entry below names the failure, its cause and the fix.

### 1.1 Miller capacitor around a non-inverting second stage

The first amplifier drove both output gates through current-mode drivers (o1 up raised the pass current and lowered the sink current). The second stage was therefore non-inverting, and the Miller capacitor from vout to o1 closed a positive local loop. The operating point converged to a metastable solution at 1.2 V, but a 1 mA load step in `lin_tr` (a scratch transient at tt) ran vout to the rails. The loop gain showed +90 degrees of phase at 1 kHz.

Moving the capacitor to the diode side of the mirror (d1) gave the right sign but left a flat loop gain near -8 dB from 1 to 10 MHz and a 4 MHz large-signal oscillation after a 1 mA step, because the capacitor current saturated the 2.5 uA input pair. The fix was to make the second stage inverting: o1 now drives the pass gate through a PMOS source follower and the sink gate through an NMOS source follower, and the Miller capacitor returns from vout to o1 as usual. The amplifier input that carries fb moved to the diode side of the mirror to keep the overall sign.

### 1.2 Gate coupling capacitors and the loop

Coupling capacitors of three times the gate capacitance from vout to each output gate (30 pF on the pass, 3 pF on the sink) cut the phase margin at no load from 48 to 22 degrees in the scratch loop run at tt, because the source followers hold the gates firmly below a few megahertz. They were removed from the first cut. The output conductance at the switching frequency therefore comes from the loop alone, which is the main reason the ripple row is still open.

### 1.3 Sequencer count compare

The count compared equal to `hold_cycles`. When the pin changed downward during a count that had already passed it, the sequencer never released until the counter wrapped. The self-checking bench found it with a random change of `hold_cycles`. The compare is now greater-or-equal.

### 1.4 Release register on the first synchroniser stage

The first cut of the release register sampled the first synchroniser stage, so that release fell within two cycles of en falling. That stage can be metastable. The register now samples the second stage, and release falls on the third clock edge after en falls.

### 1.5 Pass-gate drive at 1.6 V

The first amplifier drove the pass gate through a PMOS source follower. At ss, -20 C and 1.6 V the follower's shift left the pass only 0.8 V of drive, and the scratch loop run pinned o1 at its lower rail with vout at 1.106 V for a 1 mA load and collapsed at 15 mA. The amplifier was rebuilt as a folded cascode whose output is the pass gate itself, so the drive reaches vin less 0.2 V. The same run then held vout within 2 mV from 0 to 15 mA at all three corners, with at least 52 degrees of phase margin.

### 1.6 Operating point of the whole circuit

The operating point of the whole circuit failed in ngspice's gmin and source stepping, and its transient fallback either stopped on "timestep too small" or left nodes at NaN. The power stage's sample-and-hold node is floating in DC, and a bisection showed the failure only with the comparator driving the power stage's request gate. A 1 Gohm shunt on every node (`rshunt=1e9`) with a larger DC iteration limit (`itl1=1000`) made the operating point converge directly at all three corners, and both are set for every simulation in the configuration. A 100 Mohm shunt also converged, but in the scratch loop run at tt it moved vout from 1.2008 V to 1.2090 V, where 1 Gohm moves it to 1.2016 V.

### 1.7 Supply resonance

The 200 pF input decoupling capacitor rang with the bench's 1 nH supply wire near 360 MHz, and the ring held ngspice's time step near 0.3 ns between switch edges. A 2 ohm rppd resistor in series with the capacitor damps it. A 2 us run at tt with switching took 27 s of CPU instead of 49 s.

### 1.8 Operating point with the power stage

This entry describes the first cut; 1.24 and 1.25 give the cure. Even with the shunt, the operating point of any circuit that contains the power stage together with the regulator stayed fragile: it converged at some corners and supplies and not at others, and small changes elsewhere moved the result. Removing any one section of the power stage made it converge, so no single device is at fault. Ideal reference and load sinks were replaced by sinks that fade out below a few hundred millivolts, which did not help, and node sets for every logic node of the power stage did not help either. Whole-circuit transients therefore start from a power-up (vin ramped from 0 in 1 us, `uic`) instead of an operating point. The AC benches (`psrr`, `loop`) still need an operating point with the power stage held idle, and it does not converge, so both rows stay pending. Without the power stage the same fixture gives 11.4 dB of rejection at 100 kHz and 53 to 89 degrees of phase margin at tt.

### 1.9 Time step collapse at the comparator's turn-off

Transients stopped with "timestep too small" (reported at the supply node) every time the comparator turned off. The last accepted point showed the decision node in_p falling by 100 to 170 mV over a 3 to 5 ns step, after which no smaller step converged. A 30 fF wire load on in_p alone did not cure it. Capping the largest time step at 1 ns did, in the ripple, regulation, efficiency, step and startup benches at tt.

### 1.10 Sink drive of the class-AB stage

This entry describes the first cut, which the stage of 1.11 replaced. A hand estimate showed that a single NMOS follower from the pass gate to the sink gate would leave a standing current of several milliamperes at ff, 85 C and 2.0 V, because the two gate-source drops then overlap. The sink gate therefore sits two gate-source drops below the pass gate, so the sink only conducts once the pass is nearly off. By the same estimate it never conducts at ss, -20 C and 1.6 V, and the stage is then class A with its 50 uA minimum load. Neither version has a bench of its own yet. The plan's adaptive standing current, which would replace this drive, is not built.

### 1.11 Sink-gate branch imbalance

The top current of the sink gate's common-gate branch was copied from a 4 um single-finger NMOS while the bottom was a 16 um single finger. Narrow-width effects left 1.5 uA more on top. That residue flowed through the 30 kohm gate resistor into the servo's 1:600 diode and held the sink at 4.2 mA at every load at tt. Both now use 4 um fingers, and the copy runs at the bottom's drain voltage through a cascode. The top is kept 3% short, so the residue is drawn out of the diode, where the servo makes it up.

### 1.12 Clamp in the pass replica's source

The clamp of the servo's pass replica first sat in series with its source. In weak inversion its 27 mV drop halved the replica current, so the ratio was near 1:200 instead of 1:100. It now sits in the drain of the y-side mirror (XMQL).

### 1.13 Offset and headroom of the adaptive folded cascode

With adaptive folding current on a 2 x 5 uA input pair, vout sat 17 mV high at tt and 100 mV high at ss at 15 mA, because the tail was in triode and the load mirror's channel-length modulation did the rest. The input pair now runs at 2 x 40 uA, wide, with its tail mirrored from a local quarter-density diode. The load mirror became 400 um x 2 um after an L = 4 um version put XMC1 182 mV into triode at ss_cold.

### 1.14 Servo parked after power-up

With the integrator capacitor tied to vin, the servo node y started high and XMX was off. Only the floor (about 0.5 uA) pulled y down, at about 30 mV/us, so the first whole-circuit ripple and step runs had no standing current at all: 381 mV of ripple and 228 mV of undershoot at tt. A 4 pF capacitor to ground now starts the servo from a strong sink, and a 25 uA limit shared by the sink-replica mirror bounds the overshoot of y. A split capacitor still parked the servo at ss, and a PMOS pull-down from y referenced to the sink gate raised the ff standing current at no load to 0.6 mA, so both were dropped.

### 1.15 Quiescent current read during the servo's settling

With an 8 pF integrator the standing current settled from its strong start with a time constant of about 4 us at no load, and was still near 0.45 mA inside the quiescent bench's window, which read 828 uA. With 4 pF the bench reads 563 to 581 uA at tt.

### 1.16 Folding-sink mismatch

Folding sinks gated straight from the servo node were L = 0.45 um devices in weak inversion. Their 5 to 11% current mismatch gave 47.6 mV of output offset sigma in the `linear_offset` bench (8 samples at tt), with samples at -91 and +73 mV. The adaptive current now comes from a replica on the filtered servo node and is copied into a strong-inversion L = 1 um pair, which gives 6.65 mV.

### 1.17 Coupling lost with the filtered folding sinks

The old folding sinks carried the sink gate's swing at the switching frequency into the folding branch, which raised the pass coupling. Filtering their gate dropped k_pass from 1.81 to 1.20 at tt. The pass capacitor went from 22 to 25 pF (k 1.33 at tt). A larger capacitor needs more common-gate current than the quiescent row allows.

### 1.18 Switching-frequency content in the adaptive bias

Driving the adaptive folding bias from the sink replica, or from the unfiltered servo node, cut the pass inner loop to 28 to 37 degrees, because both nodes swing at the switching frequency. A 100 kohm and 3 pF filter (530 kHz) fixed it.

### 1.19 Comparator deciding on its input nodes

The first comparator decided on in_p and in_n themselves. Each carried 30 fF of wire, and the node that was off sat near vin. On a slow ramp that node had to fall most of a threshold on the excess input current alone before the pair had gain, which took 12 to 14 ns on a 0.3 uA/ns ramp. The comparator now takes both inputs on PMOS diodes and mirrors them 1:2 into a cross-coupled NMOS pair on small internal nodes. A two-diode follower clamps the reference node while the switch runs. The falling trip then starts a few hundred millivolts below the on level, at the cost of a falling trip point raised by 0.3 to 0.7 uA.

### 1.20 Time-step collapse with the new comparator

With only device capacitance on its decision nodes, the new comparator stopped every whole-circuit transient with "timestep too small" (reported at vsup_r) as the pair neared either trip, even with the 1 ns cap (tt, 5.67 us). It did not happen in block benches or with ctrl disconnected from the power stage. It still happened with an ideal buffer between the comparator and ctrl, without the sequencer, with trtol=20, with itl4=100 and with the comparator on an ideal supply. Ground capacitors on both decision nodes move the failure: 9 fF failed at 3.31 us, 12 fF at 6.29 us, and 20 fF or 30 fF ran the 12 us ripple bench at tt without the cap. Either node alone at 30 fF still failed, and 20 fF to vin failed. At ss_cold 20 fF still fails without the cap, so the cap stays. The 20 fF costs about 1.5 ns of comparator delay. In the same setup the first-cut comparator ran without the cap at tt and ss_cold, so 1.9 no longer describes the cause.

### 1.21 Conveyor loop slew

The first conveyor held x at y with an error amplifier biased at 1.25 uA driving a 40 um pass gate with a 55 fF compensation network. The gate slewed at about 9 mV/ns, so x lagged y by 28 mV while vout fell at 8 V/us. The new conveyor has no loop: a common-gate device's gate follows y through a matched diode. The x offset is -12 to +30 mV over 2.5 to 15 uA and -84 to -75 mV at -10 uA, and x lags y by 13 to 15 mV more at 10 V/us.

### 1.22 Conveyor standing-current removal

Taking the standing current out below the cascode left the cascode carrying only the z current, about 2.5 uA at the falling trip, and the copy lagged by 2 ns. Taking it from z keeps the cascode at 12 uA or more, and tracking is 0.6 to 1.5 ns. The two standing sources sit at different drain voltages (x near 1.2 V, z at 0.5 to 1.3 V), so they are 2 um long to keep the mismatch small. The gain at 2.5 uA is still 0.967 at ss_cold and 1.039 at ff_hot.

### 1.23 Comparator trip points

The rising trip is 8.65 to 9.25 uA, probably because the cross devices sit at a lower drain voltage than the diodes. Longer latch devices (0.6 um) moved it only to 9.2 uA at tt and added about 0.8 ns of delay each way. The falling trip sits at 2.83 to 3.24 uA because of the clamp.

### 1.24 Operating point of the macro with the power stage in hold

With every latch of the power stage defined (1.25), the whole macro still found no operating point: gmin and source stepping failed, and the transient fallback ended with NaN on every node. On the power stage alone, with enable and ctrl low, the operating point failed with the 1 Gohm shunt and converged with 1 Tohm, and removing either final driver stage together with the switches also made it converge. The failure is therefore numerical rather than a missing state. The loop and psrr benches are command benches (`benches/settled_ac.py`): each first runs its deck as a 6 us power-up transient with release held low, writes the node voltages, and then runs the deck's own analyses with them as `.nodeset`. The operating point then converges directly at every corner and load. The block bench `power_stage_loads` starts every case from a power-up instead.

### 1.25 Defined state in hold and idle

Without a request the armed latch could only be cleared by the zero-current detector, and the detector's hold node floated, so DC had no single solution. An idle limit was added. Each request charges a 0.55 pF ramp to vin, and about 0.6 uA discharges it while no request is present. Its inverter clears the armed latch and grounds the hold node after 0.73 us at ff_hot and 0.90 us at ss_cold, well after the 260 ns that the inductor current needs to decay from 15 mA through the low-side switch. The first version charged the ramp while idle, so it started unexpired at power-up and the block bench's supply ramp left 1 mA in the inductor. The ramp now starts expired, and its inverter uses 2 um long devices to limit the crossover current on the slow ramp.

### 1.26 Low-side switch on below ground

The low-side switch closed once an inverter on lx fell below about 1 V, and a gate driven from lx cannot sense below ground. A common-gate detector replaced it: a 5 uA NMOS diode biases a matched NMOS whose source is lx, and a 10 uA drain load flips near 40 mV below ground. Once the switch closed, lx rose to a few millivolts below ground and the detector released it, so the switch chattered until the dead-time limit and the zero-current detector then opened at -0.8 mA. The request now holds itself through n_on once the switch is on. The new detector first shared the zero-current detector's supply, whose drop then changed between auto-zero and compare and moved the trip point by about a milliampere, so it has its own switched supply.

### 1.27 Switch delay at ss_cold

After 1.26 the delay from ctrl to the lx edge at turn-on was 4.56 ns at ss_cold, against 3.5 ns. The path has ten stages, because the PMOS driver waits for the NMOS gate to fall, and a stage-by-stage run showed the request gate and the taper stages each near 0.45 ns. The request gate, XPNC2, the first two stages of both tapers and the NMOS final pull-down were widened. The delay is now 3.32 ns at ss_cold, 2.46 ns at tt and 2.05 ns at ff_hot (`power_stage_loads`).

### 1.28 Level shifter below threshold

Below about 0.7 V of vin every device of the level shifter is off, and its nodes follow the ramp through their capacitance to vin. With the power stage's request gates as the load, enable reached 0.35 V at vin = 0.68 V in the ss_cold power-up; the bench's ideal 50 fF load had hidden this. A 0.15 pF cap_cmim from out to ground now holds enable below 17 mV in that power-up, and the bench loads the output with the request gate pair.

### 1.29 Zero-current detector opening current

At 3 mA the detector opens the low-side switch with 0.47 mA still flowing at tt, 0.24 mA at ss_cold and 0.59 mA at ff_hot, 8.6, 4.3 and 10.7 ns before the zero crossing (`power_stage_loads`). This is the intended positive trip point: by design 20 uA in XRZ sets about 1.1 mV, near 0.9 mA through the 1.2 ohm switch, and the current falls by about 0.45 mA during the detector and driver delay. The remainder flows through the body diode for about 5 ns, and the damping switch then takes lx with an 18 mV ring at tt. The trip point was not lowered, because ss_cold leaves only 0.24 mA of margin and the offset after auto-zero has not been run in mismatch.

### 1.30 Time-step collapse at the comparator, cause

Whole-circuit transients stopped on "timestep too small" (reported at vsup_r) as the comparator's decision pair neared either trip (1.9, 1.20). The cause is ngspice's charge tolerance. Each decision node carries only a few femtofarads of device capacitance, so its charge stays below the default chgtol of 1e-14 C. The step-size control is then floored, cannot see the pair regenerate, and takes a 5 ns step across the flip, which fails to converge, and neither it nor the smaller steps after it recover. Block benches never showed this because they cap the step at 50 ps. At the failure nb was steady within 0.5 mV and lx was not switching, and 1 pF on vsup_r changed nothing. 6 fF on every other comparator node, removing the clamp, method=trap, trtol=1 (ngspice forces trtol to 1 when XSPICE devices are present, so the earlier trtol=20 trial had no effect), looser abstol and vntol, and 20 fF on the reference node alone did not cure it. chgtol=1e-15 in the simulator options runs the ripple bench without the step cap at tt, ss_cold and ff_hot and the step bench at tt, so the decision nodes carry no added capacitance. With chgtol=1e-15 the 1 ns cap on the time step was taken out of every whole-circuit bench. On the merged circuit with the extracted core, the ripple bench at tt gave 27.13 mV with the cap and 27.15 mV without it, in 398 s and 308 s of CPU (one thread each, the machine shared with other runs).

### 1.31 Comparator trip points pulled inward

With two units in each cross half, the trips were 8.96 and 3.28 uA at tt, because the cross device on the low node is in triode at the trip and sinks less than its beta suggests. Widening the halves to 0.62 um (on the reference side) and 0.55 um (on the sense side) against 0.5 um diodes put the trips at 9.4 to 10.0 uA rising and 2.46 to 2.87 uA falling (`comparator_trip`).

### 1.32 Cascode gate line following the output

With 25 pF of coupling, k_pass at ff_hot was 1.23. The common-gate source comp_p moved by 0.45 of vout, and the cascode gate line vcn by 0.22 to 0.27 of vout from 3 to 9 MHz, because vcn is a 5 uA diode node and the coupling current dragged it along through the cascodes' gate-source capacitance. A 3 pF capacitor from vcn to gnd cut its movement to 0.04 of vout and raised k_pass at ff_hot from 1.23 to 1.33.

### 1.33 Source impedance of the pass common-gate device

With vcn held, comp_p still moved by 0.3 of vout, which limits the coupling current. Widening XMC2 to 160 um and raising the pass capacitor to 30 pF gave k_pass 1.59 at ff_hot, with the pass inner loop at 48.5 to 51.5 degrees at 15 mA. A 35 pF capacitor gave 1.78 but only 42.6 degrees at ss_cold. Raising the sink capacitor to 12 pF lifted k_sink at ff_hot from 1.52 to 1.63; widening XMCN instead raised the input current by 60 uA and was dropped.

### 1.34 Power-up runaway of the adaptive folding current

With XMC2 at 160 um, vout overshot to 1.79 V at power-up and stayed high for about 13 us (regulator alone, tt), against 1.33 V before. The strong sink at start-up drove the adaptive folding sinks far beyond what the load mirror could supply, so gate_p was pulled down and the pass turned fully on. An 80 uA limit shared by XMAD and XMAM caps the folding current, and the overshoot fell to 1.28 V. The first ripple run at ff_hot with the new coupling but without this limit gave 71.3 mV at 8.21 MHz, most likely because vout was still recovering inside the window.

### 1.35 Quiescent current of the wider coupling

The wider coupling and the new sense path raised the quiescent current to 625 uA at tt, over the specification's 600 uA. A 7.5 uA offset on the adaptive folding diode (XMAO), a 60 uA tail and 50 uA fixed folding sinks bring it to 550 uA at tt (`quiescent`). The adaptive share at 10 mA stays about 240 uA per side.

### 1.36 Zero-current detector late at ss and 85 C

At ss, 85 C and 1.6 V the detector opened the low-side switch after the inductor current had reversed, at -0.20 mA at 3 mA and 3.7 ns after the zero crossing. The threshold came from 20 uA in an rppd, about 0.93 mV, while the switch resistance rises to 1.83 ohm at that crossing, so the threshold was only 0.5 mA of inductor current against about 0.7 mA lost in the detector's lag. At ff, -20 C the same resistor gave 1.35 mA. The resistor was replaced by XNZD, three 10 um fingers of the switch's own device with its gate on vin, whose resistance tracks XNSW over process, temperature and supply, so the threshold is 20 uA x 2000/30 = 1.33 mA of inductor current at every corner. A 40 um copy (1 mA) left only 0.07 mA at ss, 85 C, below three sigma. The trip at 3 mA is now 0.33 mA at ss, 85 C and 0.51, 0.75 and 0.96 mA at ss_cold, tt and ff_hot, and the project rows `zcd_open_current` and `zcd_open_current_hot` keep the case. Eight mismatch samples at tt (`make crossings`, row `zcd_open_current_mismatch`) gave a sigma of 0.036 mA. The spread across corners is set by the detector's delay (6 to 24 ns of lead), not by offset, so the trip point can only come down with a faster detector.

### 1.37 Hold entry opens the low-side switch early (not mended)

At ss_cold the low-side switch opens 192 ns after hold entry at 15 mA with 3.8 to 4.9 mA still flowing, and lx falls to -0.87 V through the body diode (6.85 mA at tt, 1.05 mA at ff_hot). The hold level at ss_cold is 0.77 V, where the sample pair XNZH and XPZH measures about 620 kohm, so with 2.4 pF the hold creeps at about 0.07 mV/ns. Each auto-zero starts with c1 near ground, which pulls the hold about 8 mV down; a full P phase at 15 mA recovers most of it, but hold entry cuts the last P phase to about 15 ns, the hold stays about 4.5 mV low and the detector trips at lx near -4.8 mV. A wider pair does not cure it (an 8 um NMOS still measures 109 kohm at 0.77 V). The fix needs a new sample switch, for example a bootstrapped NMOS, or a sense device with a lower gate level. The effect is a short conduction of the body diode on disable, which no row of the specification measures.

### 1.38 Phase of the loaded loop gain

The loop measurement read its phase with cph, which unwraps between neighbouring points. With the new stage the loop gain at 2 and 15 mA has a notch below crossover, and cph added a whole turn there, so the phase margin read 407 to 417 degrees and the linear loop bench found no -180 degree crossing. The measurement now reads the principal phase: the margin is 180 degrees plus the phase at crossover, within +-180, and the gain margin is taken where the principal phase jumps from below -90 to above 90 degrees, interpolated on the zero of the imaginary part.

### 1.39 Time-step collapse, the mechanism

The ss_cold collapse of 2.5 was traced in the efficiency deck, which stops at 6.90 us with gear and at 2.12 us with method=trap. With ngspice's debug output every node of the solution is NaN from the first rejected step on, so the node named in the message is only the first one in ngspice's list and says nothing of the cause. The last accepted points show the comparator's sense node rising toward the decision pair's fold in 5 ns steps (0.37, 0.43, 0.50 and 0.58 V). The Newton step across the fold meets an almost singular Jacobian, because the pair's negative conductance is far above the companion conductance of its node at that step. A DC sweep of a source forcing the sense node gives up to 123 uS at ss_cold and 129 uS at ff and -20 C against 9.2 fF, while a 5 ns gear step gives 1.5 C/h = 2.8 uS. The iterate is thrown far out, PSP103 returns NaN beyond about 1e9 V (an operating point with a source at 1e9 V), and ngspice 45 starts every smaller step from that last iterate, so each retry meets NaN again and the step falls to 6e-21 s. The charge tolerance of 1.30 only changed how often a step landed on the fold.

Keeping a 5 ns step regular would need about 430 fF on each decision node, many times the comparator's delay budget, so the comparator is unchanged. A step capped at 100 ps gives 1.5 C/h = 138 uS, above the worst negative conductance, so the pair's Jacobian stays regular through every flip. Most steps in switching runs are already shorter (81 ps on average in the efficiency deck at ss_cold), so the cap costs 15 to 40 % in the short switching decks (efficiency, step and ripple), which carry it. In the long decks it also holds the idle stretches at 100 ps, which took a regulation run at ss_cold past 30 minutes, so regulation and profile keep the 5 ns limit while their runs complete at every corner, and a deck that stops in this way takes the cap. The start-up deck took it after the rehearsal of commit 3c8d9c0, where its ss_cold run stopped at 7.71 us although a scratch run of the same corner a few hours earlier, with the previous power stage, had completed. With the cap the start-up deck at ss_cold completes (`signoff sim signoff/hybrid.toml startup --samples 0`, 1.10 us settling, 1514 s).

### 1.40 Folding cascodes of unequal width

The two folding cascodes XMC1 and XMC2 were 80 and 160 um wide, so the two folding nodes sat at different voltages, the folding sinks saw unequal drain voltages and the amplifier carried a systematic offset. Matching XMC1 to XMC2 moved the mean of the 8 `linear_offset` samples at tt from +7.0 to +0.3 mV (sigma 5.5 and 7.0 mV, within the scatter of 8 samples) and raised XMB1's margin at ss_cold from 88 to 129 mV, so the amplifier's headroom row went from 87.9 to 97.5 mV.

### 1.41 Switch delay at ss and 85 C

At ss, 85 C and 1.6 V the delay from ctrl to the lx edge at 15 mA was 3.78 ns against 3.5 ns, at turn-on. The PMOS driver's request gate was a NOR of req_b and ng, a two-high PMOS stack with a 24 um NMOS on ng, so `pon` rose only once ng had fallen well below vin - |Vtp| and was held until ng neared the NMOS threshold (0.64 V there). That gate took 0.47 ns after ng reached half supply, and it loaded req_b, which also starts the NMOS turn-off. A separate ng sense inverter (24 um PMOS over 1 um NMOS) now trips at 0.86 to 1.27 V over the corners and feeds a NAND with req (32 um NMOS each) that is the taper's first stage, so the stage count is unchanged. The three taper stages cover the rest of the ng fall: when pg reaches vin - 0.4 V, ng is below 0 V at ff_hot and at ff, -20 C, 2.0 V. The req inverter was widened to 4/8 um for its 60 um load, and req_b now drives 40 um instead of 70 um. Scratch runs of `power_stage_loads` give 3.26 ns at ss, 85 C, 2.86 ns at ss_cold, 2.23 ns at tt and 2.05 ns at ff_hot. The N-off to P-on dead time falls to 0.44 ns at ff_hot and 0.38 ns at ff, -20 C, 2.0 V, and the heavy-load loss is unchanged. The project row `switch_delay_hot` keeps the case. The current left in the low-side switch at hold entry (1.37) moved from 6.9 to 10.9 mA at tt, because hold entry now cuts the last PMOS pulse to about 3.5 ns and the detector's hold sample does not settle; no row measures it.

### 1.42 Time reversal in the sequencer's co-simulation (not mended)

In the rehearsal of 3c8d9c0 the ripple and step runs at ff_hot, both with the 100 ps cap, printed "Error: time reversal (3.00565e-07->3.005636626e-07) in Icarus Shim VPI!" and then ran to the end (205,097 and 179,882 points). ngspice had stepped back 1.4 ps behind a time it had already given the Icarus shim of the sequencer (`d_cosim`), near the clock edge at 300 ns. The efficiency run at ff_hot, whose deck matches the ripple deck up to 2 us, did not show it. `signoff` voids a run on any ngspice error, so the ripple, undershoot and ripple_stretch rows were not measured at ff_hot, although the runs printed 27.9 mV and 25.2 mV. The cause lies in how the analog step's rejection meets the event queue of the co-simulation. It was found at the end of the session and is not mended.

### 1.43 Supply grid of the sequencer's flow

The first floorplan of the stock OpenROAD flow gave the sequencer a core 50 um wide, and the platform's supply grid stopped the flow with PDN-0185 (49.44 um of width is too little for the TopMetal1 straps, which start 13.6 um into the core). The core is now 69.6 by 68.0 um inside a die of 110.4 by 113.4 um, on the site and row grid, and the cells fill 31% of it.

### 1.44 Step control at ngspice's default tolerances

The whole-circuit runs with `chgtol=1e-16` and the d_cosim sequencer's forced `trtol=1` took about 20,000 accepted time points per simulated microsecond while switching. A copy of the ripple bench with those options on the present circuit (`signoff sim` of a scratch configuration, 8.5 us) gave 19,877 points per microsecond in the ripple window at tt (125,273 points, 635 s), 14,291 at ss_cold (85,830 points, 413 s) and 22,588 at ff_hot (146,244 points, 833 s), with 18.19, 14.02 and 27.92 mV of ripple.

The configuration now keeps ngspice's default `chgtol` and `trtol`, every switching deck caps its step at 0.5 ns, and the comparator's decision nodes carry 40 fF each. The steady-state benches (regulation, ripple, step, profile) drive `release` from a source (`benches/release_source.sp`) timed as the sequencer with a hold of zero, so no XSPICE device forces `trtol=1`. The start-up and efficiency benches keep the sequencer, so the whole circuit with its logic carries the load at every corner, and the loop, supply-rejection and quiescent benches keep it to hold the switch in its reset state. The attempts, each a run of one bench at one corner:

| Attempt | Setting | Result |
|---|---|---|
| 1 | 0.5 ns cap | ripple at tt, ss_cold and ff_hot complete (scratch runs): 18.12, 13.99 and 27.80 mV at 7.06, 4.94 and 8.45 MHz, 41,984, 34,013 and 46,549 points, 212, 170 and 241 s; efficiency at ss_cold with the sequencer 75.41 %, share 90.6 %, 65,644 points; undershoot at ss_cold 9.45 mV; the servo step at tt from 0.3 to 3 mA stops with "timestep too small" at 10.98 us |
| 2 | 0.3 ns cap | the servo step at tt to 3 mA completes, 89,745 points, 468 s for 14 us; in the rehearsal of commit 979e8f2 the ripple run at ss_cold stops at 5.89 us |
| 3 | 0.2 ns cap | the servo step at tt to 3 mA completes (109,595 points, 518 s), and so does the ripple deck of attempt 2 at ss_cold: 13.96 mV at 4.92 MHz, 7,326 points a microsecond in the window, 239 s |
| 4 | 0.5 ns cap with `chgtol=1e-15` | the servo step at tt to 3 mA completes, 103,151 points, 543 s |
| 5 | 0.3 ns cap, 20 fF on each decision node | the ripple deck of attempt 2 at ss_cold completes: 15.03 mV at 4.43 MHz, 5,700 points a microsecond, 197 s |
| 6 | 0.3 ns cap, 40 fF on each decision node | the same deck completes: 15.7 mV, 5,443 points a microsecond, 191 s |
| 7 | 0.5 ns cap, 40 fF on each decision node | the same deck completes: 15.7 mV, 4,277 points a microsecond, 158 s |

A step of h gives a node of capacitance C a companion conductance of 1.5 C/h under gear's second order. Newton's matrix stays regular through a flip of the decision pair only while that exceeds the pair's negative conductance, up to 129 uS (1.39). With device capacitance alone (about 9 fF) that needs h below 0.1 ns, so every cap from 0.2 to 0.5 ns passes or fails a case by its step history (attempts 1 to 4). With 40 fF more on each node, 0.5 ns gives 147 uS, so the pair's flips are regular by construction. The capacitors are kit MIM devices in the comparator's schematic (`cap_cmim`, 5.16 um square). They add about 1.5 ns to each decision, which lowers the switching frequency at ss_cold from 4.92 to about 4.3 MHz and raises the ripple there from 14.0 to 15.7 mV (attempts 3 and 7); the comparator delay row stays listed (2.2). The quiescent bench, which never switches, keeps ngspice's own step. The block benches complete at every corner with the default `chgtol` (`signoff sim` of every block bench at the three corners).

### 1.45 Bench timing from the servo's settling

The switching plateaus of the whole-circuit benches were 5.5 to 7 us long. The `servo_step` bench (`make servo`) steps the load from 0.3 mA to 3, 10 or 15 mA with a 1 us edge at 3 us, as the ripple and efficiency benches do, and reads the standing-current servo's node y through a 200 ns average. Its settling time runs from the end of the edge to the last time y lies outside 5% of its step, which is three time constants of a first-order servo. The table gives the settling time in microseconds from `make servo`, first on commit 979e8f2 (0.3 ns cap, no decision-node capacitors), then on commit 116782f (0.5 ns cap, 40 fF on each decision node).

| Corner | 3 mA | 10 mA | 15 mA | 3 mA, 116782f | 10 mA, 116782f | 15 mA, 116782f |
|---|---|---|---|---|---|---|
| tt | 1.54 | 2.26 | 2.23 | 1.56 | 3.27 | 3.43 |
| ss_cold | 2.06 | 2.05 | 2.01 | 2.07 | 2.05 | 1.93 |
| ff_hot | 3.06 | 3.00 | 2.93 | 3.07 | 3.00 | 2.98 |

At tt the servo node moves by only 21 to 25 mV, so its 5% band is about 1.1 mV and the residual switching content of the 200 ns average sets the last crossing. The slower comparator of 1.44 lengthened the tt figures at 10 and 15 mA.

Every switching plateau therefore gives the servo 3.5 us after its edge before the window opens, which covers the longest settling, 3.43 us. Mean windows are 1 us. The ripple window starts 3.5 us after the edge and spans 2.5 us, and the switching frequency and efficiency are taken over eight whole periods from the same start, so that the slowest case, 4.08 MHz at 10 mA and ss_cold with the decision-node capacitors of 1.44, still ends inside the window (the ninth rising edge of `ctrl` at 8.7 us). The regulation bench ends at 20 us instead of 23 us, the profile at 32.5 us instead of 40 us, the ripple bench at 9 us and the efficiency bench at 8.5 us, whose eighth period at 15 mA ends by 8.13 us at every corner. The no-load plateau with its 0.2 mA pulse and windows, the idle plateaus of the profile and step benches, the quiescent bench and the AC settles keep their times. The start-up bench ends at 13.5 us, 10 us after `release` rises at 3.50 us.

### 1.46 Characterising the loop model

The model bench (`benches/model_bench.py`) runs, at each corner and on the corner's own netlists, the comparator's ramp bench, the conveyor bench, a sense deck and a linear-stage deck on the extracted core (`benches/model/`), a switch-resistance deck, the power stage bench and the quiescent bench, and maps their figures onto the model's arguments: the trips and delays, the conveyor's delay and the replica and conveyor gain together, the output conductance at 5 MHz at 0.5 and 2 mA divided by the gate coupling, the standing current as a straight line through 0.5 and 2 mA, the switch resistances, delays and dead times, the zero-current detector's opening current, an equivalent gate charge from the heavy case's loss less its conduction loss, and the bias current as the quiescent current less the standing current at no load. Three failures were met on the way.

- The linear-stage deck first read the sink's current at the core's ground pin and got zero, because ngspice joins every node named gnd to ground, inside the extracted subcircuit too. The deck now reads the core's supply current less the load.
- From a plain operating point the servo parked with the sink off at two of three loads. The deck now starts its operating point from a settled power-up, as the loop and supply-rejection benches do.
- The switch deck first read the low-side switch 0.7 to 1 us after it closed, where the idle limit had already opened it and lx sat on the body diode (23 ohm). It now reads it 0.2 to 0.4 us after it closes (1.15 ohm at tt).

With these, the model's switching frequency at 10 mA lies within 0.4 to 6.6 % of the transistors' at the three corners, and its ripple within 1 mV at tt and ff_hot (`signoff sim signoff/hybrid.toml model`).

The planted comparator fault (the diodes of the decision pair at twice the cross halves' beta) first made the bench stop with an error at the comparator deck, but `signoff` counts a bench that gives no value as an error, not as a row that went from pass to fail, so the fault was not caught in the rehearsal of aa889bc. The bench now prints the band between the comparator's trips, which the project row `model_comparator_band` holds to 5 uA, and stops there without running the model when the band is below it. Under the fault the band is 0.31 uA at tt.

### 1.47 Default reltol and the detector's output edge

The configuration had kept `reltol=1e-4` from the early whole-circuit runs, and the transistor rows with the core took 10,800 to 12,900 CPU seconds against 8,000 (1.45). A copy of the ripple deck at tt (`signoff sim` run folder of commit 323b3e1, 9 us, one thread) gave the figures below. The device evaluation takes about 85 % of the time, so the solver alone gains little.

| Setting | Ripple | fsw | Points a microsecond in the window | CPU |
|---|---|---|---|---|
| `reltol=1e-4`, Sparse (as configured) | 20.597 mV | 5.825 MHz | 5,263 | 234 s |
| `reltol=1e-4`, KLU | 20.597 mV | 5.825 MHz | 5,262 | 213 s |
| default `reltol` (1e-3), Sparse | 20.596 mV | 5.829 MHz | 3,119 | 146 s |
| default `reltol`, KLU | 20.586 mV | 5.831 MHz | 3,119 | 126 s |

A run of every bench with the default `reltol` and KLU (`signoff run` on a scratch tree of commit 323b3e1 with those options) agreed with the rehearsal of 70d1a72 within 0.06 mV of mean error, 0.02 mV of ripple and 0.05 % of efficiency, and took 7,505 CPU seconds for the whole configuration, but the regulation run at ff_hot and 2.0 V stopped with "timestep too small" at 12.63 us. The saved nodes of that run show the zero-current detector's output chain: with lx 0.75 mV below ground and the 0.5 ns step, lx_negb rose from 0.23 to 0.88 V in one step and lx_neg began to fall, and the next trial step, which takes the trip gate and the armed latch across their edges, ran into NaN. The looser tolerance lets steps of 0.3 to 0.5 ns stand on that edge where `reltol=1e-4` had cut them. The attempts, each a copy of that regulation deck at ff_hot and 2.0 V (20 us):

| Attempt | Change | Result |
|---|---|---|
| 1 | default `reltol`, Sparse | completes, 3.905 mV, 262 s |
| 2 | `reltol=1e-4`, KLU | completes, 3.926 mV, 401 s |
| 3 | 80 and 40 fF on the armed latch's nodes, its set and clear inputs widened, default `reltol`, KLU | stops at 16.14 us on the same edge |
| 4 | as 3 with Sparse | stops at 15.85 us |
| 5 | as 3 with `reltol=5e-4` | completes, 3.922 mV, 255 s |
| 6 | as 3 with 20 fF on lx_negb, lx_neg and trip | completes, 3.846 mV, 218 s |
| 7 | as 3 with 10 fF on each series-stack node of the power stage | completes, 3.928 mV, 218 s |

Attempts 1 to 4 show that the default `reltol` passes or fails this case by its step history, as the 0.2 to 0.5 ns caps did before the comparator's capacitors (1.44). The power stage now carries the loads of attempts 3, 6 and 7 together, as kit MIM capacitors. The latch's nodes take 1.5 C/h above the cross-coupled pair's 250 uS at mid-rail (80 fF on armed with its 25 fF of gates, 40 fF on armed_b with its 45 fF), and the clear and set inputs are 3 and 2 um wide so that the latch still flips within about 1 ns. The detector's output chain gets 20 fF a node and the series-stack nodes 10 fF each, which bound Newton's iterate there through a step that lands on the edge. The loads slow the detector by about 2 ns: in `signoff run` of the whole configuration with them (scratch tree of commit f1f6d63), the detector opened at 0.20 mA at ss and 85 C against 0.33 mA before, the switch delay there was 3.31 ns against 3.26 ns, and the efficiency at 15 mA read 75.45, 75.15 and 75.70 % at tt, ss_cold and ff_hot, 0.2 % below the rehearsal of 70d1a72. Every whole-circuit run of that configuration completed.

The sequencer's forced `trtol=1` still costs about 1.6 times: a copy of the efficiency deck at ss_cold (run folder of that configuration run) took 41,503 time points and 193 CPU s with the d_cosim sequencer and 26,678 points and 121 s with `release` from a source at the same time, for 75.148 and 75.144 % of efficiency.

One power-up did not. The settling transient of the `loop` bench at ss_cold and 15 mA, which takes steps of up to 5 ns because it must reach 12 us cheaply, stopped at 1.93 us with the default `reltol`, at the comparator's first flips, where the 40 fF of 1.44 are regular only below 0.57 ns. With `reltol=1e-4` the same deck completes in 25 s. The power-up of `settled_ac.py` (loop, supply rejection and the model's linear-stage decks) and the quiescent bench, the two transients without the 0.5 ns cap, therefore keep `reltol=1e-4`, which every rehearsal has run. The configuration runs with ngspice's default `reltol` and KLU, which no bench's analysis forbids (KLU breaks only `.noise`, which no bench runs).

## 2 Attempts at missed rows

Each table below lists the attempts at a row that was missed, with the run that gave each figure. Whole-circuit figures from scratch runs were taken with `signoff sim signoff/hybrid.toml BENCH --corner C --samples 0`, one thread per run, on the schematic unless the extracted core is named.

### 2.1 Ripple and undershoot

Both rows are set by the output conductance of the linear stage above the loop band and by the delay from a threshold crossing to the lx edge, because the comparator trips on the linear current, which only moves as vout moves.

| Attempt | Change | Ripple at 10 mA, tt / ss_cold / ff_hot | Undershoot at tt |
|---|---|---|---|
| 1 | First cut: folded-cascode amplifier, 10 pF Miller capacitor from vout to the pass gate | 287.8 / 247.0 / 348.6 mV | 158.6 mV |
| 2 | 30 pF Miller capacitor with a 30 uA tail | about 200 mV at tt (scratch run) | |
| 3 | 10 mm pass and 3 mm sink with their replicas, standing-current servo, current-buffer coupling of both gates (1.11 to 1.18), first-cut sense path | 35.1 / 27.2 / 51.2 mV | 35.3 mV |
| 4 | Attempt 3 with the loop-free conveyor and the comparator of 1.19 | 28.9 / 21.9 / 43.5 mV | |
| 5 | Attempt 4 with the cascode gate line held, XMC2 widened and 30 pF and 12 pF of coupling (1.32 to 1.35) | 23.5 / not run / 38.6 mV | |

The ripple row is met from attempt 5 on; the sign-off run recorded in the README gives the figures on the extracted core at every corner and in the mismatch samples. The undershoot row is met from attempt 3 on.

### 2.2 Comparator delay

The project row `comparator_delay` holds the comparator's delay on a 0.3 uA/ns ramp at in_n to 4 ns, from the plan's delay budget of 10 ns from a threshold crossing to the lx edge (`comparator_trip`).

| Attempt | Change | Delay rising / falling, tt; ss_cold; ff_hot |
|---|---|---|
| 1 | Inputs on PMOS diodes mirrored 1:2 into a cross-coupled NMOS pair on internal nodes, 20 fF on each decision node (1.19, 1.20) | 5.34 / 5.30; 4.68 / 6.27; 5.36 / 4.87 ns |
| 2 | Decision-node capacitors removed with chgtol set below their charge (1.30), cross halves widened to pull the trips to 10 and 2.5 uA (1.31) | 4.85 / 4.81; 3.95 / 5.80; 4.95 / 4.33 ns |
| 3 | Variants of attempt 2: 1:4 mirrors, wider and narrower input devices, standing currents on the inputs, 1:1 mirrors, a higher clamp | 1:4 mirrors 4.64 ns falling at tt and 5.73 at ss_cold; the others were slower or moved the trips (standing currents 5 to 8 ns, 1:1 mirrors 6.5 ns rising, a higher clamp 0.3 to 0.9 ns faster falling with the falling trip at 3.0 uA) |

Attempt 2 was committed. Its delay is the pair's slow approach to its trip on a 0.3 uA/ns ramp plus about 1.3 ns in the output buffer; the in_n node at low current is also slow, since removing the bench's 30 fF in_n wire load cut the falling delay at ss_cold from 5.71 to 4.55 ns. The 40 fF on each decision node of 1.44 then slowed the pair's approach to its trip in proportion, to 10.54 / 9.02 ns at tt, 10.36 / 10.14 ns at ss_cold and 10.03 / 8.53 ns at ff_hot (`signoff sim signoff/hybrid.toml comparator_trip` on the capacitors' commit), with the trips unchanged. The row stays pending with these figures. The ripple row, which the delay budget serves, is met with the present delay.

### 2.3 Standing current at the switching point

The project row `standing_current_switching` holds the standing current at 1.25 mA of linear current, the mean of the comparator band, to 1.0 to 1.2 mA (`class_ab_gout`).

| Attempt | Change | tt / ss_cold / ff_hot |
|---|---|---|
| 1 | Servo integrating a fifth of the sink replica current against 0.11 of a 1:100 pass replica current and a floor, with a soft drain clamp (XMQL) | 0.865 / 0.993 / 0.775 mA |
| 2 | Servo with a flat ceiling: y pulled by the lesser of the pass share and a 1.75 uA ceiling, clamps on both copies, a cascoded sink replica | 1.10 / 1.17 / 1.03 mA, ripple 33.7 mV at ff_hot; withdrawn, because the operating point at ff_hot failed at random on one or two of nine loads whenever a size changed, and its slow settling (60 to 80 kHz crossover) raised the quiescent bench to 719 uA |
| 3 | Attempt 1 with the coupling of 1.32 and 1.33 | 0.869 / 0.999 / 0.778 mA |

A steeper slope of attempt 1 pushes ss_cold at 10 mA past the 1.5 mA ceiling (1.487 mA now), because its clamp is soft. The row stays pending with the figures of attempt 3; ripple and efficiency are met with them.

### 2.4 Regulator's own loop at 2 mA

The project row `linear_loop_phase_margin` holds the regulator alone (no idle inductor branch) to 45 degrees. After the coupling of 1.33 the first reading, with the phase measurement of 1.38, gave 44.2 degrees at tt and 2 mA; the whole-circuit row `loop_phase_margin` at the same load gave 47.7 degrees.

The second attempt puts a 1 pF feed-forward capacitor across the divider's upper leg (zero near 2.3 MHz, pole near 5.5 MHz), and the bench breaks the loop between the output and the divider's top, where the whole circuit's loop bench injects, so the capacitor is inside the loop. Scratch runs (`signoff sim`, one corner each) give a worst margin of 62.3 degrees at tt and 2 mA, 64.0 at ss_cold and 69.4 at ff_hot, with gain margins of 19.8 dB or more. Without overshoot the start-up no longer crosses the band's upper edge, so the start-up measurement reads that edge only where the output peaks above it. The whole-circuit loop at ss_cold gives 70.4 degrees at 2 mA.

### 2.5 Time-step collapse at ss_cold under full load

With chgtol=1e-16 (1.30) every whole-circuit run completes at tt and ff_hot, but at ss_cold the efficiency bench (15 mA) stops with "timestep too small" at vsup_r at 6.9 us and the step bench at 8.37 us, after the output stage's last revision; the startup, ripple and regulation benches complete there. The efficiency, function and undershoot rows were therefore not measured at ss_cold. Scratch runs of the efficiency deck at ss_cold, one thread each:

| Attempt | Change | Result |
|---|---|---|
| 1 | chgtol=1e-15, no step cap | stops at 4.4 us |
| 2 | chgtol=1e-15 with the 1 ns step cap | stops at 4.58 us |
| 3 | chgtol=1e-16, before the last output-stage revision | completes, 74.8 % |
| 4 | chgtol=1e-16 with a 2 ns cap and trtol=1 | stops at 4.08 us |
| 5 | chgtol=1e-16, method=trap | stops at 2.12 us |
| 6 | chgtol=1e-16 and 100 pF from vsup_r to ground in the bench | completes, 75.4 %, 684 s |

Earlier scratch runs on a branch that did not land gave the bench's supply node 100 pF with 0.3 to 3.2 ohm, or 10 ohm across the bond wire: four of seven variants completed, and the regulation bench at ss_cold then stopped at 20.9 us. Completion depended on the step history, which 1.39 explains. The runs below restart from the efficiency deck of the committed circuit at ss_cold (before 1.40 and the divider's capacitor), one thread each:

| Attempt | Change | Result |
|---|---|---|
| 7 | none (reference) | stops at 6.90 us, 597 s |
| 8 | method=trap; with newtrunc (ignored by this ngspice build), gmin=1e-11 or itl4=100 as well | each stops at 2.12 us |
| 9 | method=trap, ideal resistors in place of every rppd | stops at 3.08 us |
| 10 | method=trap, 1 fF on each decision node | stops at 4.22 us |
| 11 | 5 fF on each decision node | completes, 75.41 %, 718 s |
| 12 | chgtol=1e-18 | completes, 75.40 %, 1182 s |
| 13 | step capped at 1 ns, 200 ps and 100 ps | each completes, 75.40 %, 759, 827 and 939 s |

Attempts 11 to 13 only show that a changed step history passes this one case. The 100 ps cap of 1.39 is the one that keeps the decision pair's Jacobian regular by construction, so it is committed in the efficiency, step, ripple and start-up decks. With it, scratch runs at ss_cold give 75.34 % efficiency with an inductor share of 90.5 % (efficiency deck), 9.6 mV of undershoot (step deck, 752 s) and 14.1 mV of ripple (ripple deck, 929 s).

### 2.6 Crossing misses of the amplifier

The crossing runs of section 3 missed two project rows that the sign-off corners met, `amplifier_headroom` and `inner_loop_pass_margin`. Both lie in the amplifier's common-gate devices.

The sink gate is lowest at 15 mA with ff devices at 85 C, 0.50 V, and it must hold the saturation voltages of XMCN (0.18 V) and of XMNB, the current sink under it (0.22 V), each with the row's 50 mV. That left nothing, and vcn placed comp_n at 0.36 V, so XMCN sat 35.5 mV below saturation at ff_wcs and 25.7 mV below at ff, 85 C and 1.6 V. The sign-off corner ff_hot reads the same -35.5 mV (`signoff sim signoff/hybrid.toml ota_headroom --corner ff_hot --samples 0 -j 1` at commit 323b3e1), but the row ran at ss_cold alone. Scratch operating points of the same deck put XMCN 56 mV below saturation at 2 mA, the linear current while the switch runs, and 125 mV below at no load.

The pass inner loop crosses over at 40 to 50 MHz at 15 mA. XMC2 carries 280 uA there, and its source impedance (274 ohm at ff_wcs) with the 30 pF coupling capacitor places a pole near 19 MHz, below the crossover. The wcs passives enlarge the capacitor, so ff_wcs and ss_cold read lowest.

Each attempt below was run with `signoff sim` of `ota_headroom`, `inner_loop_pass` and `ota_coupling` at the three sign-off corners and at the five crossings of `make crossings` (`--samples 0 -j 1`), attempts 1 to 3 on a scratch copy of the tree with the attempt's amplifier or coupling, attempt 4 on commit a5cfa6b. The table gives the least figure of each row over the eight cases.

| Attempt | Change from commit 323b3e1 | Least headroom at 15 mA | Least pass inner-loop margin | Least k_pass |
|---|---|---|---|---|
| 1 | XMCN 48 um, its gate and XMNK's on a line below vcn (65 um of rppd in XMCD's drain), XMNB on nb | 41.9 mV (ff_hot, XMCN), 48.5 mV (ss, 85 C, XMNB) | 43.9 deg (ff_wcs) | 1.738 (ff, 1.6 V) |
| 2 | XMC1 and XMC2 320 um | -35.5 mV (ff_hot) | 47.3 deg (ff_wcs) | 1.756 (ff, 1.6 V) |
| 3 | Pass coupling capacitor 27 pF | -35.5 mV (ff_hot) | 47.4 deg (ff_wcs) | 1.631 (ff, 1.6 V) |
| 4 | Attempt 1 with XMNB and XMNC on their own diode (XMLS, XMLD) at a quarter of their former density, the line 63 um (33 kohm) with 1 pF, XMCD 1.7 um, XMC1 and XMC2 640 um, and XMB1X, XMB2X and XMAN 2 um long | 67.5 mV (ff_hot, XMCN) | 50.3 deg (ff_wcs) | 1.708 (ff, 1.6 V) |

Attempt 1 shows that a shift of comp_n alone cannot serve both ends. With ff devices at 85 C, comp_n must stay below 0.31 V for XMCN, while with ss devices at 85 C it must stay above 0.28 V for XMNB, and the drop in the resistor moves both alike. Without a capacitor on the line the wide XMCN also cut the pass inner loop to 43.9 degrees. Attempts 2 and 3 each gain about 2.6 degrees, and attempt 3 costs 7 % of k_pass, which the ripple row rests on.

Attempt 4 was committed. Its own diode gives XMNB a saturation voltage of 0.16 V at ff and 85 C instead of 0.22 V, and XMLS and XMLD set it at 26 uA, as it ran from nb. The drop across XRCS is 0.15 to 0.18 V over the corners. XMCD at 1.7 um lowers vcn by 30 to 36 mV, so that the 640 um XMC1 keeps 80 mV at ss and 85 C. With the headroom change but without the 1 pF, scratch copies of the `inner_loop_pass` deck gave 48.4, 49.4 and 50.2 degrees at ff_wcs for cascodes of 480, 640 and 800 um, and 800 um left XMC1 75 mV at ss and 85 C. The 1 pF on the line adds 1.0 to 1.6 degrees. The wider XMCN raised k_sink at ff_hot from 1.63 to 2.19, because its source impedance with the 12 pF capacitor had put a pole near 4 MHz, inside the band of the coupling rows.

A first cut of attempt 4 with XMNB at 30 uA read 528.8 uA in the quiescent bench at tt, since the larger residue into the servo's diode raised the adaptive folding current. At 26 uA, with the folding sinks still 1 um long, the bench read 516.1 uA and the offset row 10.29 mV against 6.95 mV before. Forty seeds of scratch copies of the `linear_offset` deck gave a sigma of 9.54 mV before and 9.81 mV after, and a threshold shift of one sigma in each device in turn gave 8.52 and 8.49 mV summed in squares. The circuit's spread had therefore not changed. Every device after the new ones in the netlist draws a different sample, and the eight fixed seeds had read low before. XMB1X and XMB2X carried 6.7 mV of the 8.5 mV. At 2 um long they bring the forty seeds to 6.96 mV and the row to 5.80 mV (`signoff sim signoff/hybrid.toml linear_offset --corner tt --samples 8 -j 1` at commit a5cfa6b).

The block figures before and after are given in the table below, each cell as 323b3e1 / a5cfa6b. They come from `signoff sim signoff/hybrid.toml` at the sign-off corners and `signoff sim benches/crossings.toml` at each crossing of `make crossings`, with the benches `ota_headroom`, `inner_loop_pass`, `inner_loop_sink`, `linear_loop`, `linear_offset`, `ota_coupling`, `ota_pole` and `class_ab_gout` and `--samples 0 -j 1`.

| Figure | tt | ss_cold | ff_hot | ss, 85 C, 1.6 V | ff, -20 C, 2.0 V | ff, 85 C, 1.6 V | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|---|
| Headroom at 15 mA (mV) | 128.8 / 106.0 | 97.5 / 81.8 | -35.5 / 67.5 | 99.9 / 79.5 | 99.7 / 126.5 | -25.7 / 75.6 | -35.5 / 93.7 | 97.6 / 97.6 |
| Pass inner loop, least (deg) | 46.4 / 52.5 | 45.2 / 51.6 | 48.5 / 54.1 | 45.4 / 50.9 | 48.1 / 54.6 | 50.3 / 55.8 | 44.7 / 50.3 | 49.0 / 55.4 |
| Sink inner loop, least (deg) | 78.3 / 80.7 | 99.0 / 99.9 | 180 / 104.4 | 88.3 / 82.5 | 85.5 / 88.6 | 125.8 / 89.6 | 180 / 93.1 | 99.1 / 100.3 |
| Regulator alone, least phase margin (deg) | 62.3 / 64.0 | 64.0 / 66.3 | 69.4 / 61.9 | 62.8 / 64.8 | 62.1 / 63.2 | 66.6 / 61.3 | 71.3 / 64.1 | 61.7 / 63.1 |
| Regulator alone, least gain margin (dB) | 22.0 / 23.9 | 23.9 / 26.9 | 19.8 / 23.5 | 23.0 / 24.8 | 21.5 / 23.4 | 21.2 / 24.2 | 19.3 / 23.2 | 24.1 / 26.9 |
| k_pass | 1.987 / 1.922 | 2.182 / 2.110 | 1.787 / 1.733 | 2.193 / 2.135 | 1.773 / 1.712 | 1.761 / 1.708 | 2.117 / 2.058 | 1.836 / 1.776 |
| k_sink | 2.018 / 2.464 | 2.162 / 2.666 | 1.634 / 2.191 | 1.982 / 2.484 | 1.971 / 2.352 | 1.636 / 2.150 | 1.756 / 2.448 | 1.983 / 2.355 |
| Output error at 1 mA, no mismatch (mV) | 3.39 / 3.18 | 3.36 / 3.16 | 3.72 / 3.66 | 4.54 / 4.02 | 2.69 / 2.63 | 4.24 / 4.07 | 4.19 / 4.11 | 2.85 / 2.69 |
| Linear-stage conductance at 5 MHz, 10 mA (mS) | 279.5 / 289.6 | 331.2 / 346.1 | 223.3 / 234.0 | 270.9 / 283.0 | 273.4 / 281.4 | 226.6 / 237.6 | 259.2 / 273.4 | 286.0 / 295.3 |
| `ota_pole` (kHz) | 0.717 / 0.694 | 1.712 / 1.634 | 0.134 / 0.133 | 0.977 / 0.879 | 0.121 / 0.120 | 0.162 / 0.450 | 0.113 / 0.112 | 1.854 / 1.770 |

The standing currents of `class_ab_gout` moved by 1 uA at most. The `ota_pole` figure at ff, 85 C and 1.6 V moved because its 10 Hz gain fell from 60.8 to 51.5 dB. That gain reaches the pass gate through the open output, the sink gate and the servo, and XMCN now sits 12 mV below saturation there at no load instead of 107 mV. The gain at 10 kHz is 24.2 and 23.9 dB (scratch copies of the deck). The regulator alone at ff_hot and 2 mA lost 7.5 degrees and keeps 61.9.

The whole-circuit benches that hold the amplifier gave the figures below at the sign-off corners (`signoff sim signoff/hybrid.toml loop`, `psrr` and `quiescent` with `--corner tt,ss_cold,ff_hot --samples 0 -j 1`), each cell as 323b3e1 / a5cfa6b.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Loop phase margin, least of 0, 2 and 15 mA (deg) | 68.8 / 70.4 | 70.4 / 72.6 | 75.8 / 68.5 |
| Loop gain margin, least (dB) | 19.3 / 21.5 | 22.0 / 25.2 | 17.6 / 21.0 |
| Supply rejection at 100 kHz (dB) | 33.4 / 36.5 | 33.6 / 37.0 | 32.2 / 35.1 |
| Quiescent current (uA) | 503.9 / 517.7 | 598.2 / 604.4 | 445.4 / 462.1 |

The quiescent bench averages from 5 to 10 us, and the power-up now ends later inside that window. Scratch copies of the deck run to 20 us settle at 495.5 and 500.6 uA at tt and at 558.8 and 569.4 uA at ss_cold, so the settled cost is 5 to 11 uA. The row holds tt only, and the ss_cold reading of 604.4 uA lies above 600 uA. The whole circuit at tt gives 14.26 mV of undershoot (`signoff sim signoff/hybrid.toml step --corner tt --samples 0 -j 1`) and 20.38 mV of ripple at 5.77 MHz (`ripple`, the same options), against 14.0 mV and 20.6 mV at 5.83 MHz in the rehearsal of 70d1a72.

XMCN still leaves saturation at no load with ff devices at 85 C, 32 mV below it at ff_hot in scratch operating points, because the sink gate falls to 0.40 V there. At 2 mA it keeps 46 mV. The row holds 15 mA and now runs at every sign-off corner, since ff_hot reads least. The headroom bench does not read XMNC or XMNK, for which scratch operating points give at least 80 mV (XMNC at ss_cold) and 265 mV.

## 3 Crossing runs

Every block's shortest bench was run once at the crossings of the specification's ranges by `make crossings`, end to end on the design of commit d294220 (ten `signoff sim` runs, two threads each; its corners ff_wcs and ss_bcs are in `benches/crossings.toml`). The target ran every crossing and ended with "5 of 10 runs missed a row or failed", where every miss is one of the two rows listed with three attempts. The table gives the main figures.

| Block | Bench | ss, 85 C, 1.6 V | ff, -20 C, 2.0 V | ff, 85 C, 1.6 V | ff, wcs passives | ss, bcs passives | Result |
|---|---|---|---|---|---|---|---|
| bias, divider | `bias_divider` | units 4.99 and 4.97 uA, ratio 2.401 | 5.01 and 5.15 uA, 2.401 | 5.00 and 5.03 uA, 2.401 | 5.01 and 5.15 uA, 2.401 | 4.99 and 4.94 uA, 2.401 | pass |
| level_shifter | `level_shifter_levels` | low 0.028 V | 0.033 V | 0.023 V | 0.021 V | 0.041 V | pass; 0.036 V at ss, -20 C, 2.0 V |
| power_stage | `power_stage_loads` | zcd 0.20 mA at 3 mA, ctrl to lx 3.31 ns | 1.25 mA, 1.75 ns | 0.64 mA, 2.50 ns | 0.84 mA, 2.04 ns | 0.40 mA, 2.90 ns | pass |
| comparator | `comparator_trip` | delay 11.35 ns | 10.82 ns | 9.26 ns | 10.85 ns | 9.51 ns | misses 4 ns everywhere (2.2) |
| conveyor | `conveyor_gain` | gain 0.973, tracking 1.46 ns | 1.030, 1.24 ns | 0.991, 1.17 ns | 1.039, 1.50 ns | 0.967, 1.32 ns | pass |
| class_ab | `class_ab_gout`, standing current at 1.25 mA | 0.968 mA | 0.735 | 0.928 | 0.775 | 0.994 | misses 1.0 to 1.2 mA everywhere (2.3) |
| coupling, ota | `ota_coupling`, k_pass and k_sink | 2.14 and 2.48 | 1.71 and 2.35 | 1.71 and 2.15 | 2.06 and 2.45 | 1.78 and 2.36 | pass |
| ota | `ota_headroom` | 79.5 mV | 126.6 mV | 75.6 mV | 93.7 mV | 97.6 mV | pass |
| class_ab | `inner_loop_pass`, worst margin | 50.9 deg | 54.6 | 55.8 | 50.3 | 55.4 | pass |
| class_ab | `inner_loop_sink`, worst margin | 82.5 deg | 88.6 | 89.6 | 93.0 | 100.3 | pass |
| ota, class_ab | `linear_loop`, worst margin | 64.8 deg, 24.8 dB | 63.2 deg, 23.4 dB | 61.3 deg, 24.2 dB | 64.1 deg, 23.2 dB | 63.1 deg, 26.9 dB | pass |
| sense core | `sense`, ratio error | 1.61 % | 6.29 % | 1.08 % | 4.62 % | 1.14 % | pass |

An earlier run, on commit 375f772, missed two rows that the sign-off corners met: the amplifier's headroom at 15 mA was -25.7 mV at ff, 85 C and 1.6 V and -35.5 mV at ff_wcs, and the pass inner loop had 44.7 degrees at ff_wcs and 15 mA. Both were mended on commit a5cfa6b (2.6). The power stage's step-control loads of 1.47 slowed its zero-current detector by about 2 ns, so the detector now opens at 0.20 mA at ss, 85 C and 1.6 V against 0.33 mA on 375f772.

## 4 Supply trunks of the drawn core

The core's rows reach their supplies through Metal2 tracks in the channels and one Metal3 trunk per net at the right edge, with each pin at the lower end of its trunk. The extraction holds capacitance only, so the trunks' resistance is not simulated and is checked from the built GDS by `layout/trunk_check.py` (`make check-trunks`, part of `make test`). The case is the switch in hold at full load, where the pass carries the 15 mA load and about 1 mA of standing current, split evenly over its four rows, so the vin and vout trunks carry 16 mA and each pass row's track 4 mA. The gnd trunk carries up to 1.5 mA of the sink's standing current over its two rows, and 0.25 mA is added for the conveyor, whose two mirror branches carry about 0.1 mA each with 80 uA of replica current. The sink rows on vout are counted as if they carried a pass row's share, which overstates only the middle of that trunk. A track's drop is taken with its full current over its whole length, twice the drop with the fingers' current spread evenly along it.

The current limits come from the SG13G2 Process Specification (Rev. 1.2, section 2.15, Maximum Current Densities), which gives them for 11 years at 105 C: 2 mA/um for Metal2 to Metal5 wider than 0.3 um (0.6 mA for narrower lines), 1 mA/um for Metal1 wider than 0.36 um and 0.4 mA for each Via1 to Via4 cut. The open SG13G2 Layout Rules (Rev. 0.4) and the kit's KLayout technology give no current limit, and the kit's LEF technology for the standard cells repeats the same figures. 105 C is the only temperature given and lies above the 85 C of the operating range, so the figures were used unchanged. Sheet resistances are the maximum values of the same document (section 2.13), 0.103 ohm/sq for Metal2 and Metal3, and a via cut is taken as 20 ohm (section 2.14).

As first drawn, every supply trunk and track was 2 um wide and each track met its trunk through a single Via2 cut. The vin and vout trunks then ran at 8 mA/um, four times the limit, each pass row's cut carried 4 mA against 0.4 mA, and each sink row's cut on gnd 0.88 mA. The pass rows' tracks sat exactly at 2 mA/um with an even split, and the rows nearest the pins take more than their quarter. The vin and vout trunks were widened to 9.6 um, below the 10 um at which Metal3 needs the 0.6 um wide-line spacing (rule Mn.f), and their tracks to 3 um. Every supply track now meets its trunk through an array of Via2 cuts at a 0.48 um pitch that fills their overlap, and the trunks reach over the outer tracks to hold the arrays. The core grew from 64,075 to 72,852 um2. The table gives the path from each pin to the farthest row it serves, as printed by `make check-trunks` on the widened drawing.

| Net | Layer | Width | Length | Resistance | Drop at full load | Current density | Limit |
|---|---|---|---|---|---|---|---|
| vin | Metal3 trunk | 9.6 um | 181.8 um | 1.95 ohm | 17.2 mV | 1.67 mA/um | 2 mA/um |
| vin | Metal2 track | 3.0 um | 277.6 um | 9.53 ohm | 38.1 mV | 1.33 mA/um | 2 mA/um |
| vin | Via2, 60 cuts | | | 0.33 ohm | 1.3 mV | 0.067 mA/cut | 0.4 mA/cut |
| vout | Metal3 trunk | 9.6 um | 185.1 um | 1.99 ohm | 23.3 mV | 1.67 mA/um | 2 mA/um |
| vout | Metal2 track | 3.0 um | 281.7 um | 9.67 ohm | 38.7 mV | 1.33 mA/um | 2 mA/um |
| vout | Via2, 60 cuts | | | 0.33 ohm | 1.3 mV | 0.067 mA/cut | 0.4 mA/cut |
| gnd | Metal3 trunk | 2.0 um | 115.7 um | 5.96 ohm | 7.6 mV | 0.88 mA/um | 2 mA/um |
| gnd | Metal2 track | 2.0 um | 302.1 um | 15.6 ohm | 13.6 mV | 0.44 mA/um | 2 mA/um |
| gnd | Via2, 8 cuts | | | 2.50 ohm | 2.2 mV | 0.11 mA/cut | 0.4 mA/cut |

Full load is 16 mA on vin and vout and 1.75 mA on gnd. The paths add up to 11.8 ohm on vin, 12.0 ohm on vout and 24.0 ohm on gnd, with bounds of 57, 63 and 23 mV on the drop. The long Metal2 tracks hold most of it, and about half of the bound remains with the fingers' current spread evenly. That drop is not in the extraction that the benches simulate. `signoff run signoff/core.toml` on the widened drawing ended SIGNOFF PASS (DRC, LVS, extraction, the `sense` bench at three corners and both planted faults), and its worst sense ratio error, 4.62 % at ff_hot, is the same as with the first drawing (`signoff run signoff/core.toml --only spec` on it).

The Metal1 risers and their single Via1 cuts carry about 0.03 mA per source or drain strip of the pass, against 0.36 and 0.4 mA. The conveyor's supply tracks cross to the trunks on 0.3 um Metal4 with single Via3 cuts, and the busiest of them, gnd of the conveyor's NMOS row, carries up to the 0.25 mA above, against 0.6 and 0.4 mA. The check does not measure either of these.
