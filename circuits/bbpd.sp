* bbpd: bang-bang phase detector, edge flags into a CML master-slave latch

* edge pulse: sb low for three chain delays after the pin rises
.subckt bbpd_pulse sb pin vdd vss
* L = 0.5 um, about 150 ps a stage: the 0.45 ns pulse flips the latch at ss_hot
xn1 d1 pin vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1 d1 pin vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn3 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* the pin next to the output: when it rises, the stack's inner node is already at vss
xns1 sb pin ns vss sg13_lv_nmos w=1u l=0.13u as=0.38p ad=0.34p ps=0.76u pd=2.68u
xns2 ns d3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.38p ps=2.68u pd=0.76u
xps1 sb pin vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xps2 sb d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bbpd_pulse

* edge flag: set by the pin's rising edge, cleared by a pulse on rb
.subckt bbpd_flag q pin rb vdd vss
xsp sb pin vdd vss bbpd_pulse
* q's 2 um pMOS: q drives the converter's 2 um gate, its rising edge times the lead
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

* bias
* selft=0 on every HBT here: under 3 K of self-heating, and the thermal node sent the
* operating point into NaN at 125 C
* mirror reference; 3 k (0.15 V), large against Vbe mismatch
Xqib ib ib eib vss npn13G2 Nx=1 selft=0
Xrib eib vss vss rppd w=1u l=11.33u

* cascode bases: two Vbe plus 0.35 of the rest of vddh (73.5 k and 39.5 k, about 9 uA), so the
* cascode emitters sit at 0.91 to 1.28 V over the corners and 1.01 V or more at 2.625 V, 125 C:
* an off cascode stays under 1.6 V of Vce there and the nMOS drains under 1.32 V at ff_cold
Xrcb vddh vcas vss rppd w=0.5u l=144.4u
Xrcx vcas vc0 vss rppd w=0.5u l=77.5u
Xqc1 vc0 vc0 vc1 vss npn13G2 Nx=1 selft=0
Xqc2 vc1 vc1 vss vss npn13G2 Nx=1 selft=0
* 150 fF against the cascodes' base kicks
Xccb vcas vss cap_cmim w=10u l=10u

* vref = vdd/2, 7.5 uA: the pins' timing point moves with vdd
Xrr1 vdd vref vss rppd w=0.5u l=155u
Xrr2 vref vss vss rppd w=0.5u l=155u
* 150 fF: a converter kicks vref by under 2 mV (0.1 ps)
Xcr vref vss cap_cmim w=10u l=10u

* edge flags, cleared at ref_ck's falling edge
xflR qR ref_ck rb vdd vss bbpd_flag
xflD qD dtc_out rb vdd vss bbpd_flag
xinR refb ref_ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xipR refb ref_ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst rb refb vdd vss bbpd_pulse

* converter R; converter D is the same
* 2u/0.13u pair: 2.4 fF of switching charge at the pin, 90 uA a side
XmR1 cR1 qR sR vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XmR2 cR2 vref sR vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rppd tail, 5 k: a MOS source has no headroom under a gate at vdd/2
XrtR sR vss vss rppd w=1u l=19.07u
* cascodes keep vddh off the LV drains
XqR1 oRn vcas cR1 vss npn13G2 Nx=1 selft=0
XqR2 oRp vcas cR2 vss npn13G2 Nx=1 selft=0
* 5 uA keep-alive: an off nMOS would let its cascode emitter float up, and the next
* edge's delay would depend on how long the pin was low
XqkR1 cR1 ib ekR1 vss npn13G2 Nx=1 selft=0
XrkR1 ekR1 vss vss rppd w=0.5u l=81.3u
XqkR2 cR2 ib ekR2 vss npn13G2 Nx=1 selft=0
XrkR2 ekR2 vss vss rppd w=0.5u l=81.3u
* 2.5 k loads: 0.22 V, enough to switch the next pair fully
XrlR1 vddh oRn vss rppd w=1u l=9.4u
XrlR2 vddh oRp vss rppd w=1u l=9.4u

* clock buffer: the master's track stage copied
XqbR1 bRn oRp tR vss npn13G2 Nx=1 selft=0
XqbR2 bRp oRn tR vss npn13G2 Nx=1 selft=0
* 2 k drops 0.3 V: keeps the tail under 1.6 V of Vce at 125 C
XrcR tR ctR vss rppd w=1u l=7.6u
XqtR ctR ib etR vss npn13G2 Nx=1 selft=0 m=3
XretR etR vss vss rppd w=1u l=3.6u
XrbR1 vddh bRn vss rppd w=1u l=4.89u
XrbR2 vddh bRp vss rppd w=1u l=4.89u

* converter D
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
* offset trim, 17 ps of RC: centres the clock path's followers and the aperture
XctD1 oDn vss cap_cmim w=2.07u l=2.07u
XctD2 oDp vss cap_cmim w=2.07u l=2.07u

* clock followers, one Vbe down to the latches' lower pairs
* master's at 100 uA, so the follower adds little delay to the sampling clock
XqeP vddh bRp ckp vss npn13G2 Nx=1 selft=0
XqeN vddh bRn ckn vss npn13G2 Nx=1 selft=0
* collector resistors, 0.3 V, on every sink above 1.6 V at 125 C
XrcP ckp csP vss rppd w=1u l=11.33u
XqsP csP ib esP vss npn13G2 Nx=1 selft=0 m=2
XrsP esP vss vss rppd w=1u l=5.53u
XrcN ckn csN vss rppd w=1u l=11.33u
XqsN csN ib esN vss npn13G2 Nx=1 selft=0 m=2
XrsN esN vss vss rppd w=1u l=5.53u

* slave's own followers at 8 uA: no extra load on the master's clock
XqfP vddh bRp skp vss npn13G2 Nx=1 selft=0
XqfN vddh bRn skn vss npn13G2 Nx=1 selft=0
XrhP skp chP vss rppd w=0.5u l=73.5u
XqgP chP ib egP vss npn13G2 Nx=1 selft=0
XrgP egP vss vss rppd w=0.5u l=47.8u
XrhN skn chN vss rppd w=0.5u l=73.5u
XqgN chN ib egN vss npn13G2 Nx=1 selft=0
XrgN egN vss vss rppd w=0.5u l=47.8u

* master latch: 0.2 V on 1.33 k keeps its RC and aperture short (offset spread 5 ps
* over the corners, 8 ps at 0.4 V); loop gain still 6 at 125 C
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

* slave latch: 0.3 V on 6 k, it has nanoseconds to settle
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

* CML to CMOS: two followers, 8 uA each, down two Vbe to the nMOS gates
XqoP vddh sp eoP vss npn13G2 Nx=1 selft=0
XriP eoP ciP vss rppd w=0.5u l=73.5u
XqjP ciP ib ejP vss npn13G2 Nx=1 selft=0
XrjP ejP vss vss rppd w=0.5u l=47.8u
XqpP vddh eoP gP vss npn13G2 Nx=1 selft=0
XqkP gP ib ekP vss npn13G2 Nx=1 selft=0
XrkP ekP vss vss rppd w=0.5u l=47.8u
XqoN vddh sn eoN vss npn13G2 Nx=1 selft=0
XriN eoN ciN vss rppd w=0.5u l=73.5u
XqjN ciN ib ejN vss npn13G2 Nx=1 selft=0
XrjN ejN vss vss rppd w=0.5u l=47.8u
XqpN vddh eoN gN vss npn13G2 Nx=1 selft=0
XqkN gN ib ekN vss npn13G2 Nx=1 selft=0
XrkN ekN vss vss rppd w=0.5u l=47.8u

* 8 k tail, about 30 uA, and a pMOS mirror: o2 swings from vdd to 0.25 V or less
XmO1 o1 gN so vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmO2 o2 gP so vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrso so vss vss rppd w=1u l=30.7u
XmP1 o1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XmP2 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter: the logic's D pin and 25 fF of route within 0.1 ns
XmI1 bb o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XmI2 bb o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bbpd
