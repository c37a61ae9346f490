* div stand-in for the loop's settling run, a bench fixture used with the dco stand-in, whose frequency
* it reads from bh_fghz and the rate of whose phase jumps from bh_djump. psi, in divider periods, integrates f / N and
* div_out is high from each whole psi for (8 + p mod 8) / N of the period, as the transistor divider's
* last cell holds it for one ck8 period (psi0 places the edges, fitted by benches/loop.py to the
* transistor top's). N = 16 + p is latched at the div_out rising edge, so p written during one period
* sets the next, as in the transistor divider. The edge leaves through the transistor divider's own two
* output inverters, so the DTC sees the same drive. ck8 is held low: nothing in the loop counts it yet.
* rst is not modelled: the loop bench holds it low.
.global bh_fghz bh_phi bh_djump
.subckt div div_out ck8 ckp ckn p3 p2 p1 p0 rst ib vddh vdd vss params: psi0=0
* the latch is analog: XSPICE bridges in this path cost 30 Newton iterations a step
Bpv pv 0 V = 16 + (8*v(p3,vss) + 4*v(p2,vss) + 2*v(p1,vss) + v(p0,vss))/v(vdd,vss)
Bhi hi 0 V = 0.5*(1 + tanh((v(div_out,vss) - v(vdd,vss)/2)/0.02))
Bm 0 nm I = 1e-3*(time > 0 ? 1 - v(hi) : 1)*(v(pv) - v(nm))
Cm nm 0 1f
Rm nm pv 1e12
* both halves are transparent in the operating point: held, a half would sit at half of N there,
* between its leak and the decks' 1 Tohm shunt to ground
Bs 0 nv I = 1e-3*(time > 0 ? v(hi) : 1)*(v(nm) - v(nv))
Cs nv 0 1f
Rs nv nm 1e12
Bpsi 0 psi I = time > 0 ? (v(bh_fghz) + v(bh_djump))/v(nv) : 0
Cpsi psi 0 1n
Rpsi psi 0 1e12
* high share of the period
Bduty duty 0 V = (v(nv) - 8 - (v(nv) > 23.5 ? 8 : 0))/v(nv)
Bo ao vss V = v(vdd,vss)/2*(1 + tanh(100*(cos(6.283185307*(v(psi) + psi0 - v(duty)/2))
+ - cos(3.141592654*v(duty)))))
Ro ao mb 2k
Cmb mb vss 2f
xsn a mb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp a mb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon div_out a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop div_out a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Rck ck8 vss 10k
Dib ib vss dbh
.model dbh d(is=1e-16)
.ends div
