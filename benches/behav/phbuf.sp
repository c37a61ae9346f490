* Behavioural stand-in for circuits/phbuf.sp: a bench fixture, never part of the IP.
* Follows its input with 300 mV of CML swing behind 200 ohm; 15 fF stands for its input.
.subckt phbuf outp outn inp inn ib vddh vss
Bo ao vss V = v(vddh,vss) - 0.15*(1 - tanh(5*v(inp,inn)))
Bn an vss V = v(vddh,vss) - 0.15*(1 + tanh(5*v(inp,inn)))
Rp ao outp 200
Rn an outn 200
Cip inp vss 15f
Cin inn vss 15f
Dib ib vss dbh
.model dbh d(is=1e-16)
.ends phbuf
