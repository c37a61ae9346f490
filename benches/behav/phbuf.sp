* phbuf stand-in for the loop's settling run, a bench fixture and not fitted: a fixed tanh of the input
* with 300 mV of CML swing behind 200 ohm, and 15 fF for its input. Its input is the dco stand-in's
* still output, so it carries no timing in that run and only keeps the top's wiring and bias pins.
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
