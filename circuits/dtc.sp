* sprigclk digital-to-time converter (DTC)
*
* Delays the rising edge of `in` (div_out) to `out` by d x LSB plus a fixed delay, d = d[7:0],
* `out` non-inverting. Only the rising edge is linear; the falling edge just has to pass.
*
*   in -> ib1 -> ib2 -> drive (pMOS restore; nMOS switch below rdis) -> ns -> comparator -> no -> out
*
* On a rising `in`, ns falls as an RC discharge through the kit resistor rdis into the node charge
* Q0(V) + d x dQ(V), dQ being one unit cell's switched charge. The current through rdis is a function
* of the node voltage alone, so the time to any level of ns is linear in d. The resistor, not a MOS
* drive, sets the slope: rppd moves +-10% over the corners where a MOS saturation current moves 2.3x,
* so the LSB moves only 1.3x from ff_cold to ss_hot.
*
* Each bit k is 2^k identical unit cells (dtc_unit, one instance with m = 2^k). A unit is a pMOS whose
* source and drain sit on ns (n-well on vdd); its gate is held at vss (cell on: the inversion channel
* charge from vdd down to the comparator threshold is dQ) or at vdd (off: junctions and overlaps only)
* by the cell's own inverter, which is the CMOS gate that takes the code line.
*
* Unit cell, one a code step. Code line load: 0.75 um of gate a cell, 1.6 fF (208 fF on d7).
.subckt dtc_unit ns dk vdd vss
* switched capacitor: W/L = 0.6u/0.35u. L is short so that the channel charge follows the ramp
* (channel time constant ~ L^2: at 0.5u the non-quasi-static lag bends the code curve by about 0.4 ps);
* W x L = 0.21 um2 keeps on/off near 3 and the charge a cell large against wiring.
XMcap ns ctl ns vdd sg13_lv_pmos w=0.6u l=0.35u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* cell inverter, ctl = not dk. The nMOS carries the channel charge of a cell that is on: at 0.6u its
* on-resistance (1.3 kohm) times the cell's 3 fF is a few ps, small against the 0.5 to 1 ns
* ramp; at 0.3u the lag bends the ramp's code curve four times as much.
XMn ctl dk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* the pMOS only holds an off cell's gate at vdd against overlap current: minimum width.
XMp ctl dk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends dtc_unit

.subckt dtc out in d7 d6 d5 d4 d3 d2 d1 d0 vdd vss
* input buffer: the small first gate keeps the load on div_out at 3 fF; the second (x4) drives
* the 9 um of gates of the drive stage.
XMib1n ib1 in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMib1p ib1 in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib2n ib2 ib1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMib2p ib2 ib1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* drive stage. rdis = 260 ohm/sq x 2.2 + contacts, about 0.64 kohm: LSB = rdis x dQ/V x ln(vdd/Vth)
* = 1.76 ps at ff_cold (range 449 ps, 400 needed) and 2.27 ps at ss_hot (3.5 allowed). 1 um wide
* so that the width tolerance and the contacts weigh little.
Xrdis ns nr vss rppd w=1u l=2.2u
* pull-down switch below rdis (source on vss, full gate drive; above it, body effect and source
* degeneration ate half the gate drive). 3u: 0.22 kohm at tt, a quarter of the path; it moves 1.65x
* over the corners against 1.2x of rdis, and the LSB still moves only 1.3x.
XMdn nr ib2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* restore pMOS: recharges ns (1.2 pF at code 255) to within 0.1 mV of vdd in the 5.4 ns that `in`
* stays low at the least, so the next edge starts from the same level whatever the code (3u leaves
* 0.3 mV at code 255, 0.2 ps of delay).
XMdp ns ib2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* switched capacitor bank: bit k = 2^k unit cells.
Xb0 ns d0 vdd vss dtc_unit m=1
Xb1 ns d1 vdd vss dtc_unit m=2
Xb2 ns d2 vdd vss dtc_unit m=4
Xb3 ns d3 vdd vss dtc_unit m=8
Xb4 ns d4 vdd vss dtc_unit m=16
Xb5 ns d5 vdd vss dtc_unit m=32
Xb6 ns d6 vdd vss dtc_unit m=64
Xb7 ns d7 vdd vss dtc_unit m=128
* comparator: small, so its gate and Miller charge add little to ns. Its pMOS is narrower than its
* nMOS (threshold 0.47 x vdd at every corner) and it drives a fan-out of 6: with a higher threshold
* (Wp = 3 Wn) or a light load its delay stretches with the ramp time in a way that bends the code
* curve by 1 to 2 ps.
XMcn nc ns vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcp nc ns vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
* output buffer: restores a sharp edge, x3 taper to the detector input and wire (about 20 fF).
XMon1 no nc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMop1 no nc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMon2 out no vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMop2 out no vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends dtc
