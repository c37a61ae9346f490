* divck_load: bench fixture, not IP. The divider's clock input as circuits/div.sp builds it: an
* emitter-follower pair, 100 uA a side, whose emitters drive the first 2/3 cell's eight clock bases
* (about 20 fF a side). Its wire is the top's (6 fF a side), placed by the bench.
.subckt divck_load inp inn vddh vss
XQfp vddh inp ep vss npn13G2 Nx=1
XQfn vddh inn en vss npn13G2 Nx=1
Iep ep vss 100u
Ien en vss 100u
Cep ep vss 20f
Cen en vss 20f
.ends divck_load
