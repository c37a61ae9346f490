* divbuf: divider clock buffer, HBT CML, on a ring node

.subckt divbuf outp outn inp inn ib vddh vss
* reference diode, 25 uA with 6.0 k (0.15 V): the pin near 0.9 V, the ratio on the resistors
XQR ib ib er vss npn13G2 Nx=1
XRER er vss vss rppd w=0.5u l=11.5u

* 5.2 k and 55 fF keep the pair's 2f emitter ripple off the ib pin
XRF ib tb vss rppd w=0.5u l=10u
XCF tb vss cap_cmim w=6u l=6u

* tail 0.25 mA, 15 reference units; Nx=2 keeps its collector capacitance small
* 1.3 k drops 0.33 V: the tail held 1.75 V of Vce at 125 C without it
XRC t tc vss rppd w=1u l=4.8u
XQT tc tb et vss npn13G2 Nx=2
XRET et vss vss rppd w=0.5u l=11.5u m=15

* pair at the smallest emitter: the ring node sees about 7 fF
XQ1 outn inp t vss npn13G2 Nx=1
XQ2 outp inn t vss npn13G2 Nx=1

* loads 1.04 k, 0.27 V; with 30 fF of clock pair and wire a side the pole is near 5 GHz,
* so the divider still gets 0.2 V at the top band
XRP vddh outp vss rppd w=0.5u l=1.75u
XRN vddh outn vss rppd w=0.5u l=1.75u
.ends divbuf
