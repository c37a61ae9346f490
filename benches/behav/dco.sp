* Behavioural stand-in for circuits/dco.sp: a bench fixture, never part of the IP.
* Used to close the loop before the transistor DCO, and for the settling run of the two-run form
* (fitted to dco_tune at that corner through its parameters). Same ports as the transistor DCO.
* Phase phi (in DCO cycles) integrates f(code); the eight outputs are CML levels whose zero crossings sit
* at phi = k/8. The frequency (GHz) and phase are also left on the global nodes bh_fghz and bh_phi for the
* behavioural divider (benches/behav/div.sp).
*   f = f_lo + (f_hi - f_lo) * cb / 63 + kf * fine,  fine = 128 * (ft lines high) + fb code
.global bh_fghz bh_phi
.subckt dco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0
+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib vddh vdd vss
+ params: f_lo=2.15 f_hi=3.9 kf=27e-6 swing=0.4 phi0=0.3
* code values from the line voltages
Bcb cbv 0 V = (32*v(cb5)+16*v(cb4)+8*v(cb3)+4*v(cb2)+2*v(cb1)+v(cb0))/v(vdd,vss)
Bfn fnv 0 V = (128*(v(ft14)+v(ft13)+v(ft12)+v(ft11)+v(ft10)+v(ft9)+v(ft8)+v(ft7)
+ +v(ft6)+v(ft5)+v(ft4)+v(ft3)+v(ft2)+v(ft1)+v(ft0))
+ +64*v(fb6)+32*v(fb5)+16*v(fb4)+8*v(fb3)+4*v(fb2)+2*v(fb1)+v(fb0))/v(vdd,vss)
Bf bh_fghz 0 V = f_lo + (f_hi - f_lo)*v(cbv)/63 + kf*v(fnv)
* phase integrator: 1 nF charged by f_GHz amperes rises one volt per DCO cycle (from zero: no current
* in the operating point); 1 Tohm keeps the operating point defined
Bphi 0 bh_phi I = time > 0 ? v(bh_fghz) : 0
Cphi bh_phi 0 1n
Rphi bh_phi 0 1e12
* CML outputs: stage k crosses at phi = k/8 (+phi0); 200 ohm stands for the ring's output impedance
Bs0 s0 0 V = tanh(3*sin(6.283185307*(v(bh_phi)+phi0)))
Bs1 s1 0 V = tanh(3*sin(6.283185307*(v(bh_phi)+phi0-0.125)))
Bs2 s2 0 V = tanh(3*sin(6.283185307*(v(bh_phi)+phi0-0.25)))
Bs3 s3 0 V = tanh(3*sin(6.283185307*(v(bh_phi)+phi0-0.375)))
B0p a0p 0 V = v(vddh) - swing/2*(1 - v(s0))
B0n a0n 0 V = v(vddh) - swing/2*(1 + v(s0))
B1p a1p 0 V = v(vddh) - swing/2*(1 - v(s1))
B1n a1n 0 V = v(vddh) - swing/2*(1 + v(s1))
B2p a2p 0 V = v(vddh) - swing/2*(1 - v(s2))
B2n a2n 0 V = v(vddh) - swing/2*(1 + v(s2))
B3p a3p 0 V = v(vddh) - swing/2*(1 - v(s3))
B3n a3n 0 V = v(vddh) - swing/2*(1 + v(s3))
R0p a0p o0p 200
R0n a0n o0n 200
R1p a1p o1p 200
R1n a1n o1n 200
R2p a2p o2p 200
R2n a2n o2n 200
R3p a3p o3p 200
R3n a3n o3n 200
* the ib pin takes its current into a diode-like load as the real block does
Dib ib vss dbh
.model dbh d(is=1e-16)
.ends dco
