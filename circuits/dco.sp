* dco: digitally controlled oscillator, four-stage differential HBT CML ring on vddh.
* Stage k drives ok, its outputs following its inputs; o3 feeds o0 crossed, so the phases in order
* are o0p o1p o2p o3p o0n o1n o2n o3n, 45 degrees apart.
* Coarse: cb[5:0], binary bands of MIM unit cells switched between the two nodes of each stage, on
* all four stages. Fine: fine[10:0] as ft[14:0] (thermometer, 128 LSB each) and fb[6:0] (binary):
* PMOS gate units on sixteen identical attenuation nodes x0..x15, each a series MIM off one ring node.
* Every code line meets only the gates of an inverter of the block's own on vdd; a line high takes
* its capacitance out, so both codes raise the frequency as they rise.
* Tails: 4 x 0.84 mA mirrored from ib (100 uA). About 3.45 mA from vddh and 0.2 mA from vdd (8.9 mW).
* A symmetric ring can rest at its DC point: a bench starts it with an .ic on one stage.
.subckt dco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0
+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib vddh vdd vss

* ---- bias. ib meets a diode with 3.2 k of degeneration: 0.32 V at 100 uA, so the tail ratio rests
* on the resistors and the pin sits at 1.0 to 1.13 V over the corners.
XQR ib ib er vss npn13G2 Nx=1
XRER er vss vss rppd w=1u l=12.1u
* 1.0 k and 942 fF filter the mirror line tb (170 MHz); the tails' 4 uA of base current drops only
* 4 mV across it (5 k dropped 50 mV at ss_hot, where beta falls to 340, and starved the tails 20%).
XRF ib tb vss rppd w=0.5u l=1.7u
XCF tb vss cap_cmim w=25u l=25u
* vxb, the bias of the fine attenuation nodes and the gates of the band cells' hold devices: an
* emitter follower from tb, so vxb = the reference's 0.32 V of degeneration less the follower's
* smaller Vbe step (0.34 V tt, 0.36 ss_hot, 0.32 ff_cold), quiet and free of vdd. 200 uA (on vdd)
* with 1.8 k lets it sink a thermometer line's 30 fC within about 1 ns (the fine caps move
* with vxb by about 30 MHz/V); Nx=10 keeps its Vbe low; 603 fF holds it against the ring's ripple.
XQX vdd tb vxb vss npn13G2 Nx=10
XRXE vxb vss vss rppd w=1u l=6.7u
XCV vxb vss cap_cmim w=20u l=20u

* ---- stage 0: o3n/o3p -> o0p/o0n (crossed: closes the ring)
* loads 393 ohm (rppd, so the swing I x R tracks the bias): 0.84 mA x R = 0.33 V, under the
* 0.4 V at which the on side's base-collector junction starts to conduct; w = 2 um for 0.84 mA
XRL0p vddh o0p vss rppd w=2u l=2.76u
XRL0n vddh o0n vss rppd w=2u l=2.76u
* pair Nx=2: half the base resistance (and its noise) of Nx=1, still near peak fT at 0.84 mA
XQ0a o0n o3n t0 vss npn13G2 Nx=2
XQ0b o0p o3p t0 vss npn13G2 Nx=2
* tail 0.84 mA: Nx=4, not a matched 8.4 units (less collector capacitance on the pair's emitter
* node, which dips at every crossing); 331 ohm drops 0.28 V, the reference's 0.32 V less the
* 20 mV larger Vbe of its denser emitter
XQT0 t0 tb et0 vss npn13G2 Nx=4
XRT0 et0 vss vss rppd w=2u l=2.28u
* bands: bit j is 2^j unit cells in parallel (m=2^j), so the weights scale exactly. A unit is a
* 2.22 fF MIM from each node of the stage to a and b, and an NMOS switch (W 0.5, L 0.13 um) from a
* to b at the differential midpoint. On (gate at vdd) the two MIMs in series load each node with
* one MIM (Q about 45 at 3.5 GHz); off (gate at vss) the switch's junction and overlap leave
* 0.6 fF. Units are as small as the kit allows (the MIM at its 1.2 um minimum): one band step is
* 0.95% of the frequency, under half the fine range. Two 0.15/0.26 um NMOS with their gates at
* vxb hold a and b at vss through their subthreshold channel (about 0.2 Mohm a unit: an off node
* recovers from the charge its switch leaves in 1 to 3 ns, for about 3 uS of loss a unit off);
* without them the off nodes float and the band drifts for microseconds after a change, and a
* resistor of that value would load them with ten times its own capacitance.
XCA00 o0p a00 cap_cmim w=1.165u l=1.165u m=1
XCB00 b00 o0n cap_cmim w=1.165u l=1.165u m=1
XMS00 a00 g0 b00 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
XMDA00 a00 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
XMDB00 b00 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
XCA01 o0p a01 cap_cmim w=1.165u l=1.165u m=2
XCB01 b01 o0n cap_cmim w=1.165u l=1.165u m=2
XMS01 a01 g1 b01 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMDA01 a01 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XMDB01 b01 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XCA02 o0p a02 cap_cmim w=1.165u l=1.165u m=4
XCB02 b02 o0n cap_cmim w=1.165u l=1.165u m=4
XMS02 a02 g2 b02 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
XMDA02 a02 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XMDB02 b02 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XCA03 o0p a03 cap_cmim w=1.165u l=1.165u m=8
XCB03 b03 o0n cap_cmim w=1.165u l=1.165u m=8
XMS03 a03 g3 b03 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMDA03 a03 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XMDB03 b03 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XCA04 o0p a04 cap_cmim w=1.165u l=1.165u m=16
XCB04 b04 o0n cap_cmim w=1.165u l=1.165u m=16
XMS04 a04 g4 b04 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
XMDA04 a04 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XMDB04 b04 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XCA05 o0p a05 cap_cmim w=1.165u l=1.165u m=32
XCB05 b05 o0n cap_cmim w=1.165u l=1.165u m=32
XMS05 a05 g5 b05 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
XMDA05 a05 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XMDB05 b05 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32

* ---- stage 1: o0p/o0n -> o1p/o1n
XRL1p vddh o1p vss rppd w=2u l=2.76u
XRL1n vddh o1n vss rppd w=2u l=2.76u
XQ1a o1n o0p t1 vss npn13G2 Nx=2
XQ1b o1p o0n t1 vss npn13G2 Nx=2
XQT1 t1 tb et1 vss npn13G2 Nx=4
XRT1 et1 vss vss rppd w=2u l=2.28u
XCA10 o1p a10 cap_cmim w=1.165u l=1.165u m=1
XCB10 b10 o1n cap_cmim w=1.165u l=1.165u m=1
XMS10 a10 g0 b10 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
XMDA10 a10 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
XMDB10 b10 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
XCA11 o1p a11 cap_cmim w=1.165u l=1.165u m=2
XCB11 b11 o1n cap_cmim w=1.165u l=1.165u m=2
XMS11 a11 g1 b11 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMDA11 a11 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XMDB11 b11 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XCA12 o1p a12 cap_cmim w=1.165u l=1.165u m=4
XCB12 b12 o1n cap_cmim w=1.165u l=1.165u m=4
XMS12 a12 g2 b12 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
XMDA12 a12 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XMDB12 b12 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XCA13 o1p a13 cap_cmim w=1.165u l=1.165u m=8
XCB13 b13 o1n cap_cmim w=1.165u l=1.165u m=8
XMS13 a13 g3 b13 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMDA13 a13 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XMDB13 b13 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XCA14 o1p a14 cap_cmim w=1.165u l=1.165u m=16
XCB14 b14 o1n cap_cmim w=1.165u l=1.165u m=16
XMS14 a14 g4 b14 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
XMDA14 a14 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XMDB14 b14 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XCA15 o1p a15 cap_cmim w=1.165u l=1.165u m=32
XCB15 b15 o1n cap_cmim w=1.165u l=1.165u m=32
XMS15 a15 g5 b15 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
XMDA15 a15 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XMDB15 b15 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32

* ---- stage 2: o1p/o1n -> o2p/o2n
XRL2p vddh o2p vss rppd w=2u l=2.76u
XRL2n vddh o2n vss rppd w=2u l=2.76u
XQ2a o2n o1p t2 vss npn13G2 Nx=2
XQ2b o2p o1n t2 vss npn13G2 Nx=2
XQT2 t2 tb et2 vss npn13G2 Nx=4
XRT2 et2 vss vss rppd w=2u l=2.28u
XCA20 o2p a20 cap_cmim w=1.165u l=1.165u m=1
XCB20 b20 o2n cap_cmim w=1.165u l=1.165u m=1
XMS20 a20 g0 b20 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
XMDA20 a20 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
XMDB20 b20 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
XCA21 o2p a21 cap_cmim w=1.165u l=1.165u m=2
XCB21 b21 o2n cap_cmim w=1.165u l=1.165u m=2
XMS21 a21 g1 b21 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMDA21 a21 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XMDB21 b21 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XCA22 o2p a22 cap_cmim w=1.165u l=1.165u m=4
XCB22 b22 o2n cap_cmim w=1.165u l=1.165u m=4
XMS22 a22 g2 b22 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
XMDA22 a22 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XMDB22 b22 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XCA23 o2p a23 cap_cmim w=1.165u l=1.165u m=8
XCB23 b23 o2n cap_cmim w=1.165u l=1.165u m=8
XMS23 a23 g3 b23 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMDA23 a23 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XMDB23 b23 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XCA24 o2p a24 cap_cmim w=1.165u l=1.165u m=16
XCB24 b24 o2n cap_cmim w=1.165u l=1.165u m=16
XMS24 a24 g4 b24 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
XMDA24 a24 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XMDB24 b24 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XCA25 o2p a25 cap_cmim w=1.165u l=1.165u m=32
XCB25 b25 o2n cap_cmim w=1.165u l=1.165u m=32
XMS25 a25 g5 b25 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
XMDA25 a25 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XMDB25 b25 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32

* ---- stage 3: o2p/o2n -> o3p/o3n
XRL3p vddh o3p vss rppd w=2u l=2.76u
XRL3n vddh o3n vss rppd w=2u l=2.76u
XQ3a o3n o2p t3 vss npn13G2 Nx=2
XQ3b o3p o2n t3 vss npn13G2 Nx=2
XQT3 t3 tb et3 vss npn13G2 Nx=4
XRT3 et3 vss vss rppd w=2u l=2.28u
XCA30 o3p a30 cap_cmim w=1.165u l=1.165u m=1
XCB30 b30 o3n cap_cmim w=1.165u l=1.165u m=1
XMS30 a30 g0 b30 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
XMDA30 a30 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
XMDB30 b30 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
XCA31 o3p a31 cap_cmim w=1.165u l=1.165u m=2
XCB31 b31 o3n cap_cmim w=1.165u l=1.165u m=2
XMS31 a31 g1 b31 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMDA31 a31 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XMDB31 b31 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XCA32 o3p a32 cap_cmim w=1.165u l=1.165u m=4
XCB32 b32 o3n cap_cmim w=1.165u l=1.165u m=4
XMS32 a32 g2 b32 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
XMDA32 a32 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XMDB32 b32 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XCA33 o3p a33 cap_cmim w=1.165u l=1.165u m=8
XCB33 b33 o3n cap_cmim w=1.165u l=1.165u m=8
XMS33 a33 g3 b33 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMDA33 a33 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XMDB33 b33 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XCA34 o3p a34 cap_cmim w=1.165u l=1.165u m=16
XCB34 b34 o3n cap_cmim w=1.165u l=1.165u m=16
XMS34 a34 g4 b34 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
XMDA34 a34 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XMDB34 b34 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XCA35 o3p a35 cap_cmim w=1.165u l=1.165u m=32
XCB35 b35 o3n cap_cmim w=1.165u l=1.165u m=32
XMS35 a35 g5 b35 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
XMDA35 a35 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XMDB35 b35 vxb vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32

* ---- band code inverters: cb high -> switch gate low -> band capacitance out. One 0.3/0.6 um
* inverter per 4 units of a bit (m up to 8), so every bit's 32 switch gates move within about 100 ps.
XMCN0 g0 cb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
XMCP0 g0 cb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
XMCN1 g1 cb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
XMCP1 g1 cb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
XMCN2 g2 cb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
XMCP2 g2 cb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
XMCN3 g3 cb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
XMCP3 g3 cb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMCN4 g4 cb4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
XMCP4 g4 cb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=4
XMCN5 g5 cb5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
XMCP5 g5 cb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8

* ---- fine bank. An LSB (about 30 kHz) is about 14 aF at one ring node, below any device of the
* kit, so each attenuation node x has a 45.4 fF MIM (Cc) to its ring node, a 36.8 fF MIM to vss and
* 128 PMOS gate units (W 0.15, L 0.13 um, the smallest: 0.23 fF inverted, 0.14 fF off): a unit
* moves the ring node by about (Cc/S)^2 x 0.087 fF, S the node's total capacitance (about 110 fF).
* All sixteen nodes are alike and each thermometer line owns one, and the binary lines share the
* last (64..1 units and one unit always in): a thermometer step is the binary node's span plus one
* unit at every corner, so no carry steps wider than an LSB. S moves 10% over a node's span, so the
* LSB grows about 12% from the bottom of the binary node to its top (the largest step is its last
* unit). A unit's gate sits at x (vxb): its channel at vdd inverts it (in), at vss it is off (out).
* Each unit's channel node has its own 2.35 fF MIM to vss (m with the unit), which holds it at AC
* ground; the inverters are sized with the element (one 0.15/0.3 um inverter per unit), so every
* element sees the same AC ground and the same 20 ps edge: the binary weights then scale exactly
* (with one inverter for up to 8 units, the small bits came out 2% heavier a unit and the 63 -> 64
* binary step half an LSB), and a thermometer carry, where 127 units go in as 128 come out, leaves no
* glitch longer than a cycle. A switching line moves its x by up to 0.3 V (PMOS gate to n-well at
* most 1.19 V at ff_cold).
* x bias: 6.3 k from vxb (x's own time constant 0.7 ns, 10x its reactance at 2 GHz).
* thermometer line i -> x_i on ring node i mod 8 (phase order): at any code the ring nodes differ
* by at most one line out, so the phases stay evenly loaded (one line is 0.5 ps of period)
* ft0 -> x0 on o0p
XCC0 o0p x0 cap_cmim w=5.45u l=5.45u
XCE0 x0 vss cap_cmim w=4.9u l=4.9u
XRX0 x0 vxb vss rppd w=0.5u l=12u
XMNT0 nt0 ft0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT0 nt0 ft0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT0 nt0 x0 nt0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT0 nt0 vss cap_cmim w=1.2u l=1.2u m=128
* ft1 -> x1 on o1p
XCC1 o1p x1 cap_cmim w=5.45u l=5.45u
XCE1 x1 vss cap_cmim w=4.9u l=4.9u
XRX1 x1 vxb vss rppd w=0.5u l=12u
XMNT1 nt1 ft1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT1 nt1 ft1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT1 nt1 x1 nt1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT1 nt1 vss cap_cmim w=1.2u l=1.2u m=128
* ft2 -> x2 on o2p
XCC2 o2p x2 cap_cmim w=5.45u l=5.45u
XCE2 x2 vss cap_cmim w=4.9u l=4.9u
XRX2 x2 vxb vss rppd w=0.5u l=12u
XMNT2 nt2 ft2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT2 nt2 ft2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT2 nt2 x2 nt2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT2 nt2 vss cap_cmim w=1.2u l=1.2u m=128
* ft3 -> x3 on o3p
XCC3 o3p x3 cap_cmim w=5.45u l=5.45u
XCE3 x3 vss cap_cmim w=4.9u l=4.9u
XRX3 x3 vxb vss rppd w=0.5u l=12u
XMNT3 nt3 ft3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT3 nt3 ft3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT3 nt3 x3 nt3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT3 nt3 vss cap_cmim w=1.2u l=1.2u m=128
* ft4 -> x4 on o0n
XCC4 o0n x4 cap_cmim w=5.45u l=5.45u
XCE4 x4 vss cap_cmim w=4.9u l=4.9u
XRX4 x4 vxb vss rppd w=0.5u l=12u
XMNT4 nt4 ft4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT4 nt4 ft4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT4 nt4 x4 nt4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT4 nt4 vss cap_cmim w=1.2u l=1.2u m=128
* ft5 -> x5 on o1n
XCC5 o1n x5 cap_cmim w=5.45u l=5.45u
XCE5 x5 vss cap_cmim w=4.9u l=4.9u
XRX5 x5 vxb vss rppd w=0.5u l=12u
XMNT5 nt5 ft5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT5 nt5 ft5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT5 nt5 x5 nt5 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT5 nt5 vss cap_cmim w=1.2u l=1.2u m=128
* ft6 -> x6 on o2n
XCC6 o2n x6 cap_cmim w=5.45u l=5.45u
XCE6 x6 vss cap_cmim w=4.9u l=4.9u
XRX6 x6 vxb vss rppd w=0.5u l=12u
XMNT6 nt6 ft6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT6 nt6 ft6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT6 nt6 x6 nt6 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT6 nt6 vss cap_cmim w=1.2u l=1.2u m=128
* ft7 -> x7 on o3n
XCC7 o3n x7 cap_cmim w=5.45u l=5.45u
XCE7 x7 vss cap_cmim w=4.9u l=4.9u
XRX7 x7 vxb vss rppd w=0.5u l=12u
XMNT7 nt7 ft7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT7 nt7 ft7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT7 nt7 x7 nt7 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT7 nt7 vss cap_cmim w=1.2u l=1.2u m=128
* ft8 -> x8 on o0p
XCC8 o0p x8 cap_cmim w=5.45u l=5.45u
XCE8 x8 vss cap_cmim w=4.9u l=4.9u
XRX8 x8 vxb vss rppd w=0.5u l=12u
XMNT8 nt8 ft8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT8 nt8 ft8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT8 nt8 x8 nt8 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT8 nt8 vss cap_cmim w=1.2u l=1.2u m=128
* ft9 -> x9 on o1p
XCC9 o1p x9 cap_cmim w=5.45u l=5.45u
XCE9 x9 vss cap_cmim w=4.9u l=4.9u
XRX9 x9 vxb vss rppd w=0.5u l=12u
XMNT9 nt9 ft9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT9 nt9 ft9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT9 nt9 x9 nt9 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT9 nt9 vss cap_cmim w=1.2u l=1.2u m=128
* ft10 -> x10 on o2p
XCC10 o2p x10 cap_cmim w=5.45u l=5.45u
XCE10 x10 vss cap_cmim w=4.9u l=4.9u
XRX10 x10 vxb vss rppd w=0.5u l=12u
XMNT10 nt10 ft10 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT10 nt10 ft10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT10 nt10 x10 nt10 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT10 nt10 vss cap_cmim w=1.2u l=1.2u m=128
* ft11 -> x11 on o3p
XCC11 o3p x11 cap_cmim w=5.45u l=5.45u
XCE11 x11 vss cap_cmim w=4.9u l=4.9u
XRX11 x11 vxb vss rppd w=0.5u l=12u
XMNT11 nt11 ft11 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT11 nt11 ft11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT11 nt11 x11 nt11 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT11 nt11 vss cap_cmim w=1.2u l=1.2u m=128
* ft12 -> x12 on o0n
XCC12 o0n x12 cap_cmim w=5.45u l=5.45u
XCE12 x12 vss cap_cmim w=4.9u l=4.9u
XRX12 x12 vxb vss rppd w=0.5u l=12u
XMNT12 nt12 ft12 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT12 nt12 ft12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT12 nt12 x12 nt12 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT12 nt12 vss cap_cmim w=1.2u l=1.2u m=128
* ft13 -> x13 on o1n
XCC13 o1n x13 cap_cmim w=5.45u l=5.45u
XCE13 x13 vss cap_cmim w=4.9u l=4.9u
XRX13 x13 vxb vss rppd w=0.5u l=12u
XMNT13 nt13 ft13 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT13 nt13 ft13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT13 nt13 x13 nt13 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT13 nt13 vss cap_cmim w=1.2u l=1.2u m=128
* ft14 -> x14 on o2n
XCC14 o2n x14 cap_cmim w=5.45u l=5.45u
XCE14 x14 vss cap_cmim w=4.9u l=4.9u
XRX14 x14 vxb vss rppd w=0.5u l=12u
XMNT14 nt14 ft14 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XMPT14 nt14 ft14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128
XMFT14 nt14 x14 nt14 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=128
XCBT14 nt14 vss cap_cmim w=1.2u l=1.2u m=128
* binary lines fb6..fb0 -> x15 on o3n
XCC15 o3n x15 cap_cmim w=5.45u l=5.45u
XCE15 x15 vss cap_cmim w=4.9u l=4.9u
XRX15 x15 vxb vss rppd w=0.5u l=12u
XMNB6 nb6 fb6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=64
XMPB6 nb6 fb6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=64
XMFB6 nb6 x15 nb6 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=64
XCBB6 nb6 vss cap_cmim w=1.2u l=1.2u m=64
XMNB5 nb5 fb5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XMPB5 nb5 fb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=32
XMFB5 nb5 x15 nb5 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XCBB5 nb5 vss cap_cmim w=1.2u l=1.2u m=32
XMNB4 nb4 fb4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XMPB4 nb4 fb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
XMFB4 nb4 x15 nb4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XCBB4 nb4 vss cap_cmim w=1.2u l=1.2u m=16
XMNB3 nb3 fb3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XMPB3 nb3 fb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
XMFB3 nb3 x15 nb3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XCBB3 nb3 vss cap_cmim w=1.2u l=1.2u m=8
XMNB2 nb2 fb2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XMPB2 nb2 fb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
XMFB2 nb2 x15 nb2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XCBB2 nb2 vss cap_cmim w=1.2u l=1.2u m=4
XMNB1 nb1 fb1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XMPB1 nb1 fb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
XMFB1 nb1 x15 nb1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XCBB1 nb1 vss cap_cmim w=1.2u l=1.2u m=2
XMNB0 nb0 fb0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
XMPB0 nb0 fb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
XMFB0 nb0 x15 nb0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
XCBB0 nb0 vss cap_cmim w=1.2u l=1.2u m=1
* the unit always in, so x15 spans 128 units like a thermometer node
XMFB7 vdd x15 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1
.ends dco
