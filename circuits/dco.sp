* dco: four-stage HBT CML ring oscillator with binary MIM bands and an attenuated fine bank

* band unit: a MIM from each node of the stage to a and b, an NMOS switch between them
.subckt dco_band p n g h vss m=1
* 2.4 fF MIMs: on, the two in series load each node with one MIM (Q about 30 at 3.5 GHz); 63 of
* them set the tuning ratio of about 1.95, and one band step stays under half the fine range
XCA p a cap_cmim w=1.25u l=1.25u m={m}
XCB b n cap_cmim w=1.25u l=1.25u m={m}
* off, the switch's junction and overlap leave about 0.6 fF a node
XMS a g b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={m}
* hold a and b at vss by subthreshold leakage, gates at vxb; 1 um long, so that at ff and 125 C
* they stay well above the unit's 24 kohm of MIM reactance and load the ring with little loss
XMHA a h vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u m={m}
XMHB b h vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u m={m}
.ends dco_band

.subckt dco_stage outp outn inp inn g0 g1 g2 g3 g4 g5 tb vxb vddh vss
* loads 379 ohm: 1.27 mA x R = 0.48 V; the ring is RC-limited, so each stage's differential
* amplitude stays near 0.36 V and the on side's base-collector junction stays off
XRLp vddh outp vss rppd w=2u l=2.66u
XRLn vddh outn vss rppd w=2u l=2.66u
* Nx=2: near peak fT at 1.27 mA, with half the base resistance of Nx=1
XQa outn inp t vss npn13G2 Nx=2
XQb outp inn t vss npn13G2 Nx=2
* tail 1.27 mA: 0.43 V across 343 ohm, so the resistor's noise current is 65% of what 0.28 V
* gave; Nx=4 keeps the pair's emitter node light
XQT t tb et vss npn13G2 Nx=4
XRT et vss vss rppd w=2u l=2.4u
* route to the band and fine cells, the pair and the load (about 125 um at 0.2 fF/um)
Cwp outp vss 25f
Cwn outn vss 25f
Xb0 outp outn g0 vxb vss dco_band m=1
Xb1 outp outn g1 vxb vss dco_band m=2
Xb2 outp outn g2 vxb vss dco_band m=4
Xb3 outp outn g3 vxb vss dco_band m=8
Xb4 outp outn g4 vxb vss dco_band m=16
Xb5 outp outn g5 vxb vss dco_band m=32
.ends dco_stage

* fine units: m PMOS gates on x, each with its own inverter and channel MIM
.subckt dco_fine x line vdf vss m=1
XMN nt line vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m={m}
XMP nt line vdf vdf sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m={m}
* the kit's smallest gate: 0.23 fF inverted (line low), 0.14 fF off (line high)
XMF nt x nt vdf sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m={m}
* holds the channel at ac ground, so every unit weighs the same
XCN nt vss cap_cmim w=1.2u l=1.2u m={m}
.ends dco_fine

* attenuation node: the ring node sees a unit's step times (Cc/S)^2, S the node's total (about
* 40 to 50 fF); with no large capacitor to vss the node adds only about 10 fF to its ring node
.subckt dco_xnode ring x vss
XCC ring x cap_cmim w=3.5u l=3.5u
XCE x vss cap_cmim w=1.2u l=1.2u
* x rests at vss, so an inverted unit (channel at vdf) sits 1.2 V into inversion; 6.2 k is 3.5
* times x's reactance at 2 GHz, and its loss at the ring node is 2% of the load's
XRX x vss vss rppd w=0.5u l=12u
.ends dco_xnode

.subckt dco_therm ring line vdf vss
Xx ring x vss dco_xnode
Xu x line vdf vss dco_fine m=128
.ends dco_therm

.subckt dco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0
+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib vddh vdd vss
* reference: 100 uA through two diodes into 4.5 k of degeneration (0.45 V); the first diode
* stands for the follower's Vbe, and the pin sits 2.03 V up (tt), 2.15 V (ff_cold)
XQD ib ib rd vss npn13G2 Nx=4
XQR rd rd er vss npn13G2 Nx=1
XRER er vss vss rppd w=1u l=17.4u
* mirror line filter, 50 k and 20 pF (160 kHz): the bias block's noise and the reference's would
* otherwise move all four tails together
XRF ib tbf vss rhigh w=0.5u l=15.4u
XCF tbf vss cap_cmim w=114u l=114u
* follower: the tails' base current comes from it, not through the filter; Nx=4 and rppd for its
* emitter keep the 1/f noise on tb low, where 1 mV moves the ring about 2 MHz
XQF cf tbf tb vss npn13G2 Nx=4
* 5 k drops 0.29 V, so the follower stays under 1.6 V at vddh 2.625 V and 125 C
XRCF vddh cf vss rppd w=0.5u l=9.6u
XRB tb vss vss rppd w=0.5u l=58u
XCT tb vss cap_cmim w=25u l=25u
* vxb, the hold devices' gates: follower from tb into a divider to about 0.31 V, quiet and free
* of vdd
XQX cx tb ex vss npn13G2 Nx=10
* 12 k drops 0.67 V: ex sits only 0.5 V up, so the follower's Vce stays under 1.6 V
XRCX vddh cx vss rppd w=0.5u l=23u
XRV1 ex vxb vss rppd w=1u l=15u
XRV2 vxb vss vss rppd w=1u l=21u
XCV vxb vss cap_cmim w=20u l=20u
* fine drivers' rail, filtered from vdd at 140 MHz: the units move the ring by only 2.5 MHz/V of
* it, and a thermometer line's 0.4 pC dip of 20 mV must be gone within a ns, or it reads as a carry
XRDF vdd vdf vss rppd w=4u l=0.6u
XCDF vdf vss cap_cmim w=115u l=115u
* band switches' gate level: a follower from the filtered mirror line, 1.18 to 1.28 V over the
* corners and free of both supplies, since an on switch's channel capacitance moves the ring by about
* -50 MHz/V of its gate; 9.8 pF takes a whole band change's 0.25 pC with a 26 mV dip, which the
* follower recovers in tens of ns
XQG cg tbf vg vss npn13G2 Nx=1
* 40 k drops 0.4 V, for the same rule where vg falls to about 1.05 V at 125 C
XRCG vddh cg vss rhigh w=0.5u l=12.3u
XRGD vg vss vss rhigh w=0.5u l=38u
XCG vg vss cap_cmim w=80u l=80u

* ring: o3 feeds o0 crossed
Xs0 o0p o0n o3n o3p g0 g1 g2 g3 g4 g5 tb vxb vddh vss dco_stage
Xs1 o1p o1n o0p o0n g0 g1 g2 g3 g4 g5 tb vxb vddh vss dco_stage
Xs2 o2p o2n o1p o1n g0 g1 g2 g3 g4 g5 tb vxb vddh vss dco_stage
Xs3 o3p o3n o2p o2n g0 g1 g2 g3 g4 g5 tb vxb vddh vss dco_stage

* band code inverters on vg: cb high takes the band out; one 0.3/0.6 um inverter per 4 units of a bit
XMCN0 g0 cb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
XMCP0 g0 cb0 vg vg sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
XMCN1 g1 cb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
XMCP1 g1 cb1 vg vg sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
XMCN2 g2 cb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
XMCP2 g2 cb2 vg vg sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
XMCN3 g3 cb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
XMCP3 g3 cb3 vg vg sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMCN4 g4 cb4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
XMCP4 g4 cb4 vg vg sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=4
XMCN5 g5 cb5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
XMCP5 g5 cb5 vg vg sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8

* thermometer line i on ring node i mod 8 in phase order, so the nodes differ by one line at most
Xt0 o0p ft0 vdf vss dco_therm
Xt1 o1p ft1 vdf vss dco_therm
Xt2 o2p ft2 vdf vss dco_therm
Xt3 o3p ft3 vdf vss dco_therm
Xt4 o0n ft4 vdf vss dco_therm
Xt5 o1n ft5 vdf vss dco_therm
Xt6 o2n ft6 vdf vss dco_therm
Xt7 o3n ft7 vdf vss dco_therm
Xt8 o0p ft8 vdf vss dco_therm
Xt9 o1p ft9 vdf vss dco_therm
Xt10 o2p ft10 vdf vss dco_therm
Xt11 o3p ft11 vdf vss dco_therm
Xt12 o0n ft12 vdf vss dco_therm
Xt13 o1n ft13 vdf vss dco_therm
Xt14 o2n ft14 vdf vss dco_therm
* binary node on o3n: 64 to 1 units and one always in, so it spans 128 units like the others
Xxb o3n xb vss dco_xnode
Xfb6 xb fb6 vdf vss dco_fine m=64
Xfb5 xb fb5 vdf vss dco_fine m=32
Xfb4 xb fb4 vdf vss dco_fine m=16
Xfb3 xb fb3 vdf vss dco_fine m=8
Xfb2 xb fb2 vdf vss dco_fine m=4
Xfb1 xb fb1 vdf vss dco_fine m=2
Xfb0 xb fb0 vdf vss dco_fine m=1
XMFB7 vdf xb vdf vdf sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
.ends dco
