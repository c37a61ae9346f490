* phbuf: phase buffer, one per DCO phase (x8). HBT CML on vddh.
* inp/inn: one ring node pair (CML from vddh, 0.3 to 0.5 V swing). outp/outn: four lane sampler
* pairs and their wire (about 110 fF a side). outp follows inp. Budget 0.7 mA from vddh with ib.
* Swing = I(tail) x RL, about 26 ib x RL: ib is VBG/R of an rppd, so the swing holds over the resistor
* corner (the ratio falls about 17 % from -40 to 125 C: the tail runs at 6.5x the reference density).
.subckt phbuf outp outn inp inn ib vddh vss
* reference diode: 25 uA at the smallest emitter; 7.8 k puts about 0.2 V of degeneration under it,
* so the tail ratio rests mostly on the resistors and the pin sits at 0.85 to 1.0 V over the corners
XQr  ib ib er vss npn13G2 Nx=1
XRer er vss vss rppd w=0.5u l=15u
* 2.2 k and 150 fF keep the 2f ripple of the tail node (ring crossings) off the tail base and the ib pin
XRf  ib tb vss rppd w=0.5u l=4u
XCf  tb vss cap_cmim w=10u l=10u
* tail 0.65 mA: 38 units of the reference resistor in parallel (ratio 38, less the 49 mV larger Vbe of
* a 4x emitter at 26x the current). Nx=4, not the 26 units a matched density would take: the tail
* collector hangs on the pair's emitter node, which dips 0.2 V at each crossing, and 50 fF there
* steals 0.25 mA from the switching current and slows the rising output edge by 30%.
XQt  tc tb et vss npn13G2 Nx=4
* 163 ohm drops 0.1 V: keeps the tail's Vce at or under 1.5 V (ff_cold) with Vcb >= 0.1 V at ss and -40 C
XRc  t tc vss rppd w=2u l=1u
XRet et vss vss rppd w=0.5u l=15u m=38
* switching pair: the smallest emitter, so the ring sees the least capacitance (about 6 fF each side);
* at 0.65 mA it runs near 260 GHz fT
XQ1  outn inp t vss npn13G2 Nx=1
XQ2  outp inn t vss npn13G2 Nx=1
* loads 263 ohm: 0.17 V swing; with about 115 fF of lanes and wire a side, 20-80 % edges of 45 ps
* (tt) and 53 ps (ss_hot), under 60 ps. More swing costs edge in proportion (RL x C).
XRp  vddh outp vss rppd w=1u l=0.75u
XRn  vddh outn vss rppd w=1u l=0.75u
.ends phbuf
