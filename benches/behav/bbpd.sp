* Behavioural stand-in for circuits/bbpd.sp: a bench fixture, never part of the IP.
* Analog master-slave sampler: the master tracks dtc_out while ref_ck is low (1 ps time constant) and
* holds from the ref_ck rising edge; the slave takes the master while ref_ck is high. bb = 1 when dtc_out
* was already high at the ref_ck rising edge (the divided clock leads). Same ports as the transistor block.
.subckt bbpd bb ref_ck dtc_out ib vddh vdd vss
Bsr sr 0 V = 0.5*(1 + tanh((v(ref_ck,vss) - v(vdd,vss)/2)/0.02))
Bm 0 m I = 1e-3*(1 - v(sr))*(v(dtc_out,vss) - v(m))
Cm m 0 1e-15
Rm m 0 1e12
Bs 0 s I = 1e-3*v(sr)*(v(m) - v(s))
Cs s 0 1e-15
Rs s 0 1e12
Bo ao vss V = v(vdd,vss)/2*(1 + tanh((v(s) - v(vdd,vss)/2)/0.01))
Ro ao bb 100
Dib ib vss dbh
.model dbh d(is=1e-16)
.ends bbpd
