* dco stand-in for the loop's settling run, a bench fixture fitted by benches/loop.py to the corner's
* ring as the top loads it: frequency through the measured table (x0..x5 codes, y0..y5 GHz, the band
* held at the one fitted, moved onto the whole top's frequency) plus the binary node's bend off the
* straight line across its segment (d1..d7 GHz at 16 to 112 units), one pole of settling tau after a code
* change, and a phase jump of `jump` ring cycles per fine code at the change. The ring outputs are
* held still, so no 2.9 GHz node is left.
* The divider stand-in reads the frequency on bh_fghz and the jump's rate on bh_djump.
.global bh_fghz bh_phi bh_djump
.subckt dco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0
+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib vddh vdd vss
+ params: x0=0 x1=400 x2=800 x3=1200 x4=1600 x5=2047
+ y0=2.84 y1=2.85 y2=2.86 y3=2.87 y4=2.88 y5=2.89 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 tau=1n jump=0
Bfn fnv 0 V = (128*(v(ft14)+v(ft13)+v(ft12)+v(ft11)+v(ft10)+v(ft9)+v(ft8)+v(ft7)
+ +v(ft6)+v(ft5)+v(ft4)+v(ft3)+v(ft2)+v(ft1)+v(ft0))
+ +64*v(fb6)+32*v(fb5)+16*v(fb4)+8*v(fb3)+4*v(fb2)+2*v(fb1)+v(fb0))/v(vdd,vss)
Bnode nodev 0 V = (64*v(fb6)+32*v(fb5)+16*v(fb4)+8*v(fb3)+4*v(fb2)+2*v(fb1)+v(fb0))/v(vdd,vss)
Bft ftv 0 V = pwl(v(fnv), x0, y0, x1, y1, x2, y2, x3, y3, x4, y4, x5, y5)
+ + pwl(v(nodev), 0, 0, 16, d1, 32, d2, 48, d3, 64, d4, 80, d5, 96, d6, 112, d7, 127, 0)
* settling
Rst ftv bh_fghz 1k
Cst bh_fghz 0 {tau/1k}
* phase jump, in ring cycles
Bjump jv 0 V = jump*v(fnv)
* its rate as a 1 nF capacitor's current: the integrators keep its charge exactly, where a
* B-source ddt gained up to 200 times the jump over a step cut short
Vjs jv js 0
Cjs js 0 1n
Hjs bh_djump 0 Vjs 1
* 1 nF charged by f in GHz as amperes rises one volt per cycle; no current in the operating point
Bphi 0 bh_phi I = time > 0 ? v(bh_fghz) + v(bh_djump) : 0
Cphi bh_phi 0 1n
Rphi bh_phi 0 1e12
* still ring outputs at mid swing
Ro0p o0p vddh 200
Ro0n o0n vddh 200
Ro1p o1p vddh 200
Ro1n o1n vddh 200
Ro2p o2p vddh 200
Ro2n o2n vddh 200
Ro3p o3p vddh 200
Ro3n o3n vddh 200
Dib ib vss dbh
.model dbh d(is=1e-16)
.ends dco
