* Behavioural stand-in for circuits/bias.sp: a bench fixture, never part of the IP.
* Each output sources its nominal current from vddh (docs/blocks.md).
.subckt bias ib_dco ib_div ib_pd ib_divbuf0 ib_divbuf1 ib_divbuf2 ib_divbuf3
+ ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6 ib_buf7 vddh vdd vss
Idco vddh ib_dco 100u
Idiv vddh ib_div 50u
Ipd vddh ib_pd 50u
Idb0 vddh ib_divbuf0 25u
Idb1 vddh ib_divbuf1 25u
Idb2 vddh ib_divbuf2 25u
Idb3 vddh ib_divbuf3 25u
Ib0 vddh ib_buf0 25u
Ib1 vddh ib_buf1 25u
Ib2 vddh ib_buf2 25u
Ib3 vddh ib_buf3 25u
Ib4 vddh ib_buf4 25u
Ib5 vddh ib_buf5 25u
Ib6 vddh ib_buf6 25u
Ib7 vddh ib_buf7 25u
.ends bias
