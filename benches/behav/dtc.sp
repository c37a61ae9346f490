* Behavioural stand-in for circuits/dtc.sp: a bench fixture, never part of the IP.
* A ramp starts when `in` rises through vdd/2 (1 V/ns) and `out` rises when it passes
* t0 + d * lsb (in ns); the ramp resets while `in` is low. Same ports as the transistor DTC.
.subckt dtc out in d7 d6 d5 d4 d3 d2 d1 d0 vdd vss params: t0=0.1 lsb=2.3e-3
Bcode cv 0 V = (128*v(d7)+64*v(d6)+32*v(d5)+16*v(d4)+8*v(d3)+4*v(d2)+2*v(d1)+v(d0))/v(vdd,vss)
Bsig sg 0 V = 0.5*(1 + tanh((v(in,vss) - v(vdd,vss)/2)/0.03))
Bramp 0 ramp I = v(sg) - (1 - v(sg))*10*v(ramp)
Cramp ramp 0 1n
Rramp ramp 0 1e9
Bo ao vss V = v(vdd,vss)/2*(1 + tanh((v(ramp) - t0 - lsb*v(cv))/0.01))
Ro ao out 100
.ends dtc
