* phbuf: phase buffer, HBT CML, one per DCO phase

.subckt phbuf outp outn inp inn ib vddh vss
* reference diode, 25 uA with 7.8 k (0.2 V): the ratio mostly on the resistors, the pin
* at 0.85 to 1.0 V
XQr  ib ib er vss npn13G2 Nx=1
XRer er vss vss rppd w=0.5u l=15u

* 2.2 k and 150 fF keep the tail node's 2f ripple off the tail base and the ib pin
XRf  ib tb vss rppd w=0.5u l=4u
XCf  tb vss cap_cmim w=10u l=10u

* tail 0.65 mA, 38 reference units less the denser emitter's 49 mV; Nx=4, not 26: 50 fF
* on the pair's emitter node stole switching current and slowed the rising edge 30%
XQt  tc tb et vss npn13G2 Nx=4
* 306 ohm drops 0.2 V: the tail's Vce is 1.5 V at most at 125 C and 2.625 V (1.61 V at ss
* with 163 ohm), and its Vcb 0.3 V or more at ff_cold
XRc  t tc vss rppd w=2u l=2.1u
XRet et vss vss rppd w=0.5u l=15u m=38

* pair at the smallest emitter: about 6 fF on the ring node, near 260 GHz fT at 0.65 mA
XQ1  outn inp t vss npn13G2 Nx=1
XQ2  outp inn t vss npn13G2 Nx=1

* loads 263 ohm, 0.17 V: with 115 fF of lanes and wire, edges of 45 ps (tt) and 53 ps
* (ss_hot), under 60 ps; more swing costs edge in proportion
XRp  vddh outp vss rppd w=1u l=0.75u
XRn  vddh outn vss rppd w=1u l=0.75u
.ends phbuf
