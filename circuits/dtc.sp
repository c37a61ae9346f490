* dtc: digital-to-time converter, a switched-capacitor RC ramp

* unit cell, one a code step
.subckt dtc_unit ns dk vdd vss
* switched pMOS, 0.6u/0.35u: short L so the channel follows the ramp (0.5 um bent the
* code curve 0.4 ps); W x L keeps on/off near 3 and the charge large against wiring
XMcap ns ctl ns vdd sg13_lv_pmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* inverter, ctl = not dk
* the nMOS carries an on cell's channel charge: 1.3 k x 3 fF is a few ps (0.3 um bent
* the curve four times as much)
XMn ctl dk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* the pMOS only holds an off cell's gate at vdd: minimum width
XMp ctl dk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends dtc_unit

.subckt dtc out in d7 d6 d5 d4 d3 d2 d1 d0 vdd vss
* input buffer: 3 fF on div_out, then x4 for the drive stage's 9 um of gates
XMib1n ib1 in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMib1p ib1 in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib2n ib2 ib1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMib2p ib2 ib1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* rdis, about 0.64 k, sets the slope: rppd moves +-10% over the corners where a MOS current
* moves 2.3x; LSB 1.76 ps at ff_cold (range 449 ps) and 2.27 ps at ss_hot; 1 um wide, so the
* width tolerance and the contacts weigh little
Xrdis ns nr vss rppd w=1u l=2.2u
* switch below rdis, source on vss (above it, body effect ate half the gate drive); 3u is
* 0.22 k at tt, a quarter of the path
XMdn nr ib2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* restore, 6u: ns (1.2 pF at code 255) within 0.1 mV of vdd in the 5.4 ns that in is low,
* so every edge starts from the same level (3u left 0.3 mV, 0.2 ps)
XMdp ns ib2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* bank: bit k is 2^k unit cells
Xb0 ns d0 vdd vss dtc_unit m=1
Xb1 ns d1 vdd vss dtc_unit m=2
Xb2 ns d2 vdd vss dtc_unit m=4
Xb3 ns d3 vdd vss dtc_unit m=8
Xb4 ns d4 vdd vss dtc_unit m=16
Xb5 ns d5 vdd vss dtc_unit m=32
Xb6 ns d6 vdd vss dtc_unit m=64
Xb7 ns d7 vdd vss dtc_unit m=128

* comparator, small on ns; threshold 0.47 vdd and a fan-out of 6: a higher threshold
* or a light load stretched its delay with the ramp and bent the curve 1 to 2 ps
XMcn nc ns vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcp nc ns vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* output buffer, x3 taper to the detector input and 20 fF of wire
XMon1 no nc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMop1 no nc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMon2 out no vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMop2 out no vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends dtc
