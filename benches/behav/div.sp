* Behavioural stand-in for circuits/div.sp: a bench fixture, never part of the IP. It needs the
* behavioural DCO (benches/behav/dco.sp), whose frequency it reads from the global node bh_fghz.
* psi (divider cycles) integrates f / N; div_out rises at each integer psi. N = 16 + p is latched at the
* div_out rising edge, so p written during one period sets the next (docs/blocks.md, divider timing).
* The latch is analog (XSPICE bridges in this feedback path cost 30 Newton iterations a time step).
* ck8 is f/8 from the DCO phase (right for p = 0 only, as the real ck8 is).
.global bh_fghz bh_phi
.subckt div div_out ck8 ckp ckn p3 p2 p1 p0 ib vddh vdd vss params: psi0=0.25
* N = 16 + p, latched by an analog master-slave pair: the master tracks p while div_out is low and
* holds while it is high; the slave takes the master while div_out is high and holds while it is low.
Bpv pv 0 V = 16 + (8*v(p3,vss) + 4*v(p2,vss) + 2*v(p1,vss) + v(p0,vss))/v(vdd,vss)
Bhi hi 0 V = 0.5*(1 + tanh((v(div_out,vss) - v(vdd,vss)/2)/0.02))
Bm 0 nm I = 1e-3*(1 - v(hi))*(v(pv) - v(nm))
Cm nm 0 1f
Rm nm pv 1e12
Bs 0 nv I = 1e-3*v(hi)*(v(nm) - v(nv))
Cs nv 0 1f
Rs nv nm 1e12
Bpsi 0 psi I = time > 0 ? v(bh_fghz)/v(nv) : 0
Cpsi psi 0 1n
Rpsi psi 0 1e12
Bo ao vss V = v(vdd,vss)/2*(1 + tanh(100*sin(6.283185307*(v(psi) + psi0))))
Bc ac vss V = v(vdd,vss)/2*(1 + tanh(20*sin(6.283185307*v(bh_phi)/8)))
* 100 ohm stands for the output stage's impedance
Ro ao div_out 100
Rc ac ck8 100
Dib ib vss dbh
.model dbh d(is=1e-16)
.ends div
