* Behavioural stand-in for circuits/refbuf.sp: a bench fixture, never part of the IP.
* 50 ohm termination and a threshold at the middle of the terminated swing (0 to 0.4 V from the bench
* source), giving ref_ck (0 to vdd) rising with ref_in.
.subckt refbuf ref_ck ref_in vdd vss
Rt ref_in vss 50
Bo ao vss V = v(vdd,vss)/2*(1 + tanh((v(ref_in,vss) - 0.2)/0.02))
Ro ao ref_ck 100
.ends refbuf
