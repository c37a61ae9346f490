* sprigclk bang-bang phase detector (bbpd)
*
* bb = 1 when the rising edge of dtc_out came before the rising edge of ref_ck (the divided clock
* leads). bb changes only after a ref_ck rising edge (about 0.5 ns later) and holds until the next.
*
*   dtc_out -> edge flag D -> converter D -> master latch (tracks while ref_ck is low, holds from its
*              rising edge) -> slave latch (passes the master while ref_ck is high) -> CML to CMOS -> bb
*   ref_ck  -> edge flag R -> converter R -> clock buffer (a copy of the master's track stage)
*              -> followers -> clocks
*
* The master samples a flag, not the level of dtc_out. A NAND latch is set by a short pulse at the
* rising edge of its pin and cleared by a pulse at the falling edge of ref_ck, half a period from
* the sampling edge, so the flag reads lead exactly when dtc_out rose in the half period before ref_ck,
* whatever the divider's duty (dtc_out is high 3.9 to 5.0 ns at N = 28 to 30). Flag R is the same
* circuit on ref_ck: its output rises with ref_ck and falls at the same reset, so the two set paths,
* and the converters' input waveforms near lock, match and their delays cancel.
*
* Converters R and D are the same circuit: an LV nMOS pair compares the flag with vref = vdd/2 and
* steers current through npn13G2 cascodes into rppd loads on vddh. The pair has an rppd tail: a MOS
* current source has no headroom under a gate at vdd/2 (Vgs is 0.45 to 0.55 V), so the pair works
* as a comparator whose crossing is where its input passes vdd/2. The converter outputs hang from
* vddh, 0.22 V down on the conducting side.
* The clock path has one stage that the data path lacks (the emitter followers that shift the clock
* down to the lower pair of the latches); the master's track stage is the data path's counterpart of
* the clock buffer. What is left (the followers and the latch's aperture) is centred by a MIM on
* converter D's outputs: an rppd x MIM delay that grows at ss_hot as the remaining clock lag does.
*
* ib: 50 uA from bias into a diode-connected npn13G2 with 3 kohm of rppd degeneration (0.15 V), so
* the pin sits about 0.9 V above vss. Every tail and sink mirrors it: m parallel units with the
* degeneration divided by m; a smaller current I takes R = (0.15 V + VT ln(50 uA / I)) / I.
* selft=0 on every npn13G2: at 0.3 mW a device or less the self-heating is about 3 K or less, and
* its thermal node sent the operating point into NaN at 125 C.
* Every MOS is one finger: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u); series stacks share
* W x 0.38u inner diffusions.
* No LV device sees more than 1.32 V: the nMOS drains sit on cascode emitters (0.78 to 1.16 V).

* edge pulse: sb is low for three chain delays after the pin rises. The chain's L = 0.5 um makes
* each stage about 150 ps at tt, so the pulse (about 0.45 ns) flips the latch at ss_hot and stays
* short against the 5 ns half period.
.subckt bbpd_pulse sb pin vdd vss
xn1 d1 pin vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1 d1 pin vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn3 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* sb = nand(pin, d3); the pin on the device next to the output: when it rises, d3 is high and the
* stack's inner node already sits at vss
xns1 sb pin ns vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.34p ps=0.76u pd=2.68u
xns2 ns d3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.38p ps=2.68u pd=0.76u
xps1 sb pin vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xps2 sb d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bbpd_pulse

* edge flag: q rises at the pin's rising edge and falls when rb pulses low. A set and a reset that
* overlap end in the state of the later pulse's end: both pulses have the same chain, so the flag
* reads a dtc_out edge as lead from the reset's own start (ref_ck falling and one fast inverter) on.
.subckt bbpd_flag q pin rb vdd vss
xsp sb pin vdd vss bbpd_pulse
* latch q = nand(sb, qn), qn = nand(rb, q); q's pMOS 2 um: q drives the converter's 2 um gate and
* its rising edge is the timing edge
xnq1 q sb nq vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.34p ps=0.76u pd=2.68u
xnq2 nq qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.38p ps=2.68u pd=0.76u
xpq1 q sb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpq2 q qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr1 qn rb nr vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.34p ps=0.76u pd=2.68u
xnr2 nr q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.38p ps=2.68u pd=0.76u
xpr1 qn rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr2 qn q vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bbpd_flag

.subckt bbpd bb ref_ck dtc_out ib vddh vdd vss

* ---- bias ----
* ib diode: Nx=1 at 50 uA; 3 kohm gives 0.15 V of degeneration, large against Vbe mismatch.
Xqib ib ib eib vss npn13G2 Nx=1 selft=0
Xrib eib vss vss rppd w=1u l=11.33u
* cascode bases: two Vbe plus 0.25 V (90 kohm from vddh, 25 kohm in the stack, about 9 uA): the
* cascode emitters (the nMOS drains) sit at 0.78 to 1.16 V over the corners, which keeps an off
* cascode's Vce under 1.6 V and the nMOS drains under 1.2 V.
Xrcb vddh vcas vss rppd w=0.5u l=174u
Xrcx vcas vc0 vss rppd w=0.5u l=48.3u
Xqc1 vc0 vc0 vc1 vss npn13G2 Nx=1 selft=0
Xqc2 vc1 vc1 vss vss npn13G2 Nx=1 selft=0
* 150 fF holds vcas against the cascodes' base kicks.
Xccb vcas vss cap_cmim w=10u l=10u
* vref = vdd/2: two 80 kohm rppd (7.5 uA); the pins' timing point moves with vdd the same way.
Xrr1 vdd vref vss rppd w=0.5u l=155u
Xrr2 vref vss vss rppd w=0.5u l=155u
* 150 fF: a converter's switching kicks vref by under 2 mV (0.1 ps at the pins' slope).
Xcr vref vss cap_cmim w=10u l=10u

* ---- edge flags R (ref_ck) and D (dtc_out), cleared by a pulse at ref_ck's falling edge: an
* inverter (0.5u/1u, about 20 ps) and the flags' own pulse circuit ----
xflR qR ref_ck rb vdd vss bbpd_flag
xflD qD dtc_out rb vdd vss bbpd_flag
xinR refb ref_ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipR refb ref_ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst rb refb vdd vss bbpd_pulse

* ---- converter R (flag R); converter D below is the same circuit ----
* nMOS pair 2u/0.13u: 2.4 fF of switching charge at the pin (a small load for the refbuf and the
* DTC) with 90 uA through one side when its gate is at vdd.
XmR1 cR1 qR sR vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmR2 cR2 vref sR vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail 5 kohm: 90 uA with the pin high, about 17 uA through the vref side with the pin low.
XrtR sR vss vss rppd w=1u l=19.07u
* cascodes: keep vddh off the LV drains.
XqR1 oRn vcas cR1 vss npn13G2 Nx=1 selft=0
XqR2 oRp vcas cR2 vss npn13G2 Nx=1 selft=0
* 5 uA keep-alive sinks (42 kohm) on the cascode emitters: an nMOS that is off would let its
* cascode emitter float up for nanoseconds, and the delay of the next edge would then depend on how
* long the pin was low (ref_ck and dtc_out have different duty cycles).
XqkR1 cR1 ib ekR1 vss npn13G2 Nx=1 selft=0
XrkR1 ekR1 vss vss rppd w=0.5u l=81.3u
XqkR2 cR2 ib ekR2 vss npn13G2 Nx=1 selft=0
XrkR2 ekR2 vss vss rppd w=0.5u l=81.3u
* loads 2.5 kohm: 0.22 V swing with the pin high, enough to switch the next pair fully.
XrlR1 vddh oRn vss rppd w=1u l=9.4u
XrlR2 vddh oRp vss rppd w=1u l=9.4u

* ---- clock buffer: the master's track stage copied (same pair, 150 uA tail, 1.33 kohm loads) ----
XqbR1 bRn oRp tR vss npn13G2 Nx=1 selft=0
XqbR2 bRp oRn tR vss npn13G2 Nx=1 selft=0
XqtR tR ib etR vss npn13G2 Nx=1 selft=0 m=3
XretR etR vss vss rppd w=1u l=3.6u
XrbR1 vddh bRn vss rppd w=1u l=4.89u
XrbR2 vddh bRp vss rppd w=1u l=4.89u

* ---- converter D (flag D) ----
XmD1 cD1 qD sD vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmD2 cD2 vref sD vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XrtD sD vss vss rppd w=1u l=19.07u
XqD1 oDn vcas cD1 vss npn13G2 Nx=1 selft=0
XqD2 oDp vcas cD2 vss npn13G2 Nx=1 selft=0
XqkD1 cD1 ib ekD1 vss npn13G2 Nx=1 selft=0
XrkD1 ekD1 vss vss rppd w=0.5u l=81.3u
XqkD2 cD2 ib ekD2 vss npn13G2 Nx=1 selft=0
XrkD2 ekD2 vss vss rppd w=0.5u l=81.3u
XrlD1 vddh oDn vss rppd w=1u l=9.4u
XrlD2 vddh oDp vss rppd w=1u l=9.4u
* offset trim: 6.8 fF on each output (17 ps of RC with the 2.5 kohm load) delays the data by a
* few ps against the clock path's followers: offset -1.5 ps at tt, -4.6 at ss_hot, +1.5 at ff_cold
* (bbpd_r5.sp).
XctD1 oDn vss cap_cmim w=2.07u l=2.07u
XctD2 oDp vss cap_cmim w=2.07u l=2.07u

* ---- clock followers: shift the clock one Vbe down to the latches' lower pairs ----
* master: 100 uA each (m=2), so the follower adds little delay to the sampling clock.
XqeP vddh bRp ckp vss npn13G2 Nx=1 selft=0
XqeN vddh bRn ckn vss npn13G2 Nx=1 selft=0
XqsP ckp ib esP vss npn13G2 Nx=1 selft=0 m=2
XrsP esP vss vss rppd w=1u l=5.53u
XqsN ckn ib esN vss npn13G2 Nx=1 selft=0 m=2
XrsN esN vss vss rppd w=1u l=5.53u
* slave: its own followers at about 8 uA (25 kohm), so the master's clock carries no extra load;
* the slave's timing is not critical.
XqfP vddh bRp skp vss npn13G2 Nx=1 selft=0
XqfN vddh bRn skn vss npn13G2 Nx=1 selft=0
XqgP skp ib egP vss npn13G2 Nx=1 selft=0
XrgP egP vss vss rppd w=0.5u l=47.8u
XqgN skn ib egN vss npn13G2 Nx=1 selft=0
XrgN egN vss vss rppd w=0.5u l=47.8u

* ---- master latch: tracks converter D while ref_ck is low, holds from its rising edge ----
* 150 uA tail, 1.33 kohm loads: 0.2 V swing. A small swing on a low resistance keeps the latch's RC
* and aperture short: the offset's spread over the corners fell from about 8 ps at 0.4 V to 5 ps at
* 0.2 V. Loop gain 0.2 V / VT is still 6 at 125 C.
XqmD1 mn oDp mt vss npn13G2 Nx=1 selft=0
XqmD2 mp oDn mt vss npn13G2 Nx=1 selft=0
XqmL1 mp mn ml vss npn13G2 Nx=1 selft=0
XqmL2 mn mp ml vss npn13G2 Nx=1 selft=0
XqmC1 mt ckn mc vss npn13G2 Nx=1 selft=0
XqmC2 ml ckp mc vss npn13G2 Nx=1 selft=0
XqmT mc ib emT vss npn13G2 Nx=1 selft=0 m=3
XrmT emT vss vss rppd w=1u l=3.6u
XrmP vddh mp vss rppd w=1u l=4.89u
XrmN vddh mn vss rppd w=1u l=4.89u

* ---- slave latch: passes the master while ref_ck is high, holds while it is low ----
* 50 uA tail, 6 kohm loads: 0.3 V swing; it has nanoseconds to settle.
XqsD1 sn mp st vss npn13G2 Nx=1 selft=0
XqsD2 sp mn st vss npn13G2 Nx=1 selft=0
XqsL1 sp sn sl vss npn13G2 Nx=1 selft=0
XqsL2 sn sp sl vss npn13G2 Nx=1 selft=0
XqsC1 st skp sc vss npn13G2 Nx=1 selft=0
XqsC2 sl skn sc vss npn13G2 Nx=1 selft=0
XqsT sc ib esT vss npn13G2 Nx=1 selft=0
XrsT esT vss vss rppd w=1u l=11.33u
XrsP2 vddh sp vss rppd w=1u l=22.9u
XrsN2 vddh sn vss rppd w=1u l=22.9u

* ---- CML to CMOS ----
* two follower stages (8 uA each, 25 kohm) shift the slave's levels down two Vbe, to 1.04 to 1.16 V
* (high) and 0.77 to 0.84 V (low) at the nMOS gates over the corners: vddh and Vbe fall together
* at ss_hot and rise together at ff_cold.
XqoP vddh sp eoP vss npn13G2 Nx=1 selft=0
XqjP eoP ib ejP vss npn13G2 Nx=1 selft=0
XrjP ejP vss vss rppd w=0.5u l=47.8u
XqpP vddh eoP gP vss npn13G2 Nx=1 selft=0
XqkP gP ib ekP vss npn13G2 Nx=1 selft=0
XrkP ekP vss vss rppd w=0.5u l=47.8u
XqoN vddh sn eoN vss npn13G2 Nx=1 selft=0
XqjN eoN ib ejN vss npn13G2 Nx=1 selft=0
XrjN ejN vss vss rppd w=0.5u l=47.8u
XqpN vddh eoN gN vss npn13G2 Nx=1 selft=0
XqkN gN ib ekN vss npn13G2 Nx=1 selft=0
XrkN ekN vss vss rppd w=0.5u l=47.8u
* nMOS pair on an 8 kohm rppd tail (about 30 uA) with a pMOS mirror load: o2 swings from vdd to
* 0.25 V or less, well across the inverter's threshold.
XmO1 o1 gN so vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmO2 o2 gP so vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrso so vss vss rppd w=1u l=30.7u
XmP1 o1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmP2 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output inverter: drives the logic's D pin and 100 um of route (about 25 fF) within 0.1 ns.
XmI1 bb o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmI2 bb o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bbpd
