* divck_load: bench fixture, not IP. Stands for the divider's clock input (circuits/div.sp): an
* emitter-follower pair, 150 uA a side, whose emitters drive the first 2/3 cell's eight clock bases
* (about 40 fF a side), plus 20 fF of wire at each input. On the replicas' outputs it stands for the
* equal stub that keeps the four divbufs alike.
.subckt divck_load inp inn vddh vss
Cwp inp vss 20f
Cwn inn vss 20f
XQfp vddh inp ep vss npn13G2 Nx=1
XQfn vddh inn en vss npn13G2 Nx=1
Iep ep vss 150u
Ien en vss 150u
Cep ep vss 40f
Cen en vss 40f
.ends divck_load
