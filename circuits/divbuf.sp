* divbuf: divider clock buffer, HBT CML on vddh (x4: one on stage 0 drives the divider's clock pair,
* biased replicas on stages 1 to 3 give every ring node the same load).
* inp/inn: one ring node pair. outp/outn: the first 2/3 cell's clock pair and its wire. outp follows inp.
* Budget 0.3 mA from vddh with ib (0.75 mW).
.subckt divbuf outp outn inp inn ib vddh vss
* reference diode: 25 uA with 6.0 k of degeneration (0.15 V), so the pin sits near 0.9 V and the
* tail ratio rests on the resistors
XQR ib ib er vss npn13G2 Nx=1
XRER er vss vss rppd w=0.5u l=11.5u
* 5.2 k and 55 fF keep the pair's 2f emitter ripple off the ib pin
XRF ib tb vss rppd w=0.5u l=10u
XCF tb vss cap_cmim w=6u l=6u
* tail 0.25 mA: 15 units of the reference resistor in parallel; Nx=2 keeps the tail collector's
* capacitance on the emitter node small
XQT t tb et vss npn13G2 Nx=2
XRET et vss vss rppd w=0.5u l=11.5u m=15
* pair at the smallest emitter: the ring node sees the least capacitance (base about 7 fF)
XQ1 outn inp t vss npn13G2 Nx=1
XQ2 outp inn t vss npn13G2 Nx=1
* loads 1.04 k: 0.27 V swing; with about 30 fF of clock pair and wire a side, the output pole sits
* near 5 GHz, so the divider still gets 0.2 V at the top band
XRP vddh outp vss rppd w=0.5u l=1.75u
XRN vddh outn vss rppd w=0.5u l=1.75u
.ends divbuf
