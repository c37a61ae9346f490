* div: divide-by-N prescaler, three CML 2/3 cells and a TSPC 2/3 cell

* master latch, two-input ECL NOR against vref
.subckt div_mlat nor or a b vref ckt ckh vb vddh vss rl=6.61u m=1
xrn vddh nor vss rppd w=0.5u l={rl}
xro vddh or vss rppd w=0.5u l={rl}
xqa nor a e1 vss npn13G2 Nx=1
xqb nor b e1 vss npn13G2 Nx=1
xqr or vref e1 vss npn13G2 Nx=1
xqh1 or nor e2 vss npn13G2 Nx=1
xqh2 nor or e2 vss npn13G2 Nx=1
xqc1 e1 ckt t vss npn13G2 Nx=1
xqc2 e2 ckh t vss npn13G2 Nx=1
xqt t vb et vss npn13G2 Nx=1 m={m}
xre et vss vss rppd w=0.5u l=5.63u m={m}
.ends div_mlat

* master latch with a third input, cell 1's retimed reset
.subckt div_mlat3 nor or a b r vref ckt ckh vb vddh vss rl=6.61u m=1
xrn vddh nor vss rppd w=0.5u l={rl}
xro vddh or vss rppd w=0.5u l={rl}
xqa nor a e1 vss npn13G2 Nx=1
xqb nor b e1 vss npn13G2 Nx=1
xqs nor r e1 vss npn13G2 Nx=1
xqr or vref e1 vss npn13G2 Nx=1
xqh1 or nor e2 vss npn13G2 Nx=1
xqh2 nor or e2 vss npn13G2 Nx=1
xqc1 e1 ckt t vss npn13G2 Nx=1
xqc2 e2 ckh t vss npn13G2 Nx=1
xqt t vb et vss npn13G2 Nx=1 m={m}
xre et vss vss rppd w=0.5u l=5.63u m={m}
.ends div_mlat3

* latch, one input against vref
.subckt div_lat1 nor or a vref ckt ckh vb vddh vss rl=13.5u m=1
xrn vddh nor vss rppd w=0.5u l={rl}
xro vddh or vss rppd w=0.5u l={rl}
xqa nor a e1 vss npn13G2 Nx=1
xqr or vref e1 vss npn13G2 Nx=1
xqh1 or nor e2 vss npn13G2 Nx=1
xqh2 nor or e2 vss npn13G2 Nx=1
xqc1 e1 ckt t vss npn13G2 Nx=1
xqc2 e2 ckh t vss npn13G2 Nx=1
xqt t vb et vss npn13G2 Nx=1 m={m}
xre et vss vss rppd w=0.5u l=5.63u m={m}
.ends div_lat1

* slave latch
.subckt div_slat q qb d db ckt ckh vb vddh vss rl=6.61u m=1
xrq vddh q vss rppd w=0.5u l={rl}
xrqb vddh qb vss rppd w=0.5u l={rl}
xqd1 qb d e1 vss npn13G2 Nx=1
xqd2 q db e1 vss npn13G2 Nx=1
xqh1 qb q e2 vss npn13G2 Nx=1
xqh2 q qb e2 vss npn13G2 Nx=1
xqc1 e1 ckt t vss npn13G2 Nx=1
xqc2 e2 ckh t vss npn13G2 Nx=1
xqt t vb et vss npn13G2 Nx=1 m={m}
xre et vss vss rppd w=0.5u l=5.63u m={m}
.ends div_slat

* slave latch with reset
.subckt div_slatr q qb d db ckt ckh r vb vddh vss rl=6.61u m=1
xrq vddh q vss rppd w=0.5u l={rl}
xrqb vddh qb vss rppd w=0.5u l={rl}
xqd1 qb d e1 vss npn13G2 Nx=1
xqd2 q db e1 vss npn13G2 Nx=1
xqh1 qb q e2 vss npn13G2 Nx=1
xqh2 q qb e2 vss npn13G2 Nx=1
xqc1 e1 ckt t vss npn13G2 Nx=1
xqc2 e2 ckh t vss npn13G2 Nx=1
* r at 2.0 V takes the whole tail from the clock pair; at 0.9 V, running, it is off
xqs q r t vss npn13G2 Nx=1
xqt t vb et vss npn13G2 Nx=1 m={m}
xre et vss vss rppd w=0.5u l=5.63u m={m}
.ends div_slatr

* swallow gate, single-ended: o = mp and pp
.subckt div_and o mp mn pp pn vref vb vddh vss rl=13.5u m=1
* only o has a load: it feeds one base
xro vddh o vss rppd w=0.5u l={rl}
xqm1 vddh mp e1 vss npn13G2 Nx=1
xqm2 o mn e1 vss npn13G2 Nx=1
xqp1 e1 pp t vss npn13G2 Nx=1
xqp2 cp pn t vss npn13G2 Nx=1
* cascode on vref: an off xqp2 would hold vddh less the tail node, 1.7 V at 125 C
xqcp o vref cp vss npn13G2 Nx=1
xqt t vb et vss npn13G2 Nx=1 m={m}
xre et vss vss rppd w=0.5u l=5.63u m={m}
.ends div_and

* emitter-follower pair
.subckt div_ef op on ip in vb vddh vss m=1
xqfp vddh ip op vss npn13G2 Nx=1
xqfn vddh in on vss npn13G2 Nx=1
* 7.5 k in each sink's collector drops 0.375 V, so the sinks stay under 1.6 V at 125 C
xrcp op csp vss rppd w=0.5u l=14.5u m={m}
xqsp csp vb esp vss npn13G2 Nx=1 m={m}
xrsp esp vss vss rppd w=0.5u l=5.63u m={m}
xrcn on csn vss rppd w=0.5u l=14.5u m={m}
xqsn csn vb esn vss npn13G2 Nx=1 m={m}
xrsn esn vss vss rppd w=0.5u l=5.63u m={m}
.ends div_ef

* 2/3 cell, reset through its F master (cell 1)
.subckt div_cml23s fp fn mn mi_n ckp ckn pp pn rs vref vb vddh vss rl=6.61u m=1 rla=13.5u ma=1
* F flip-flop
xfm dfn dfo fp mpk rs vref ckn ckp vb vddh vss div_mlat3 rl={rl} m={m}
xfs fp fn dfn dfo ckp ckn vb vddh vss div_slat rl={rl} m={m}
* M flip-flop
xmm dmn dmo fn mi_n vref ckn ckp vb vddh vss div_mlat rl={rl} m={m}
xms mq mn dmn dmo ckp ckn vb vddh vss div_slat rl={rl} m={m}
* swallow gate
xand mpk mq mn pp pn vref vb vddh vss div_and rl={rla} m={ma}
.ends div_cml23s

* 2/3 cell, reset at its slaves (cells 2 and 3, whose clock stops in reset)
.subckt div_cml23r fp fn mn mi_n ckp ckn pp pn r vref vb vddh vss rl=6.61u m=1 rla=13.5u ma=1
xfm dfn dfo fp mpk vref ckn ckp vb vddh vss div_mlat rl={rl} m={m}
xfs fp fn dfn dfo ckp ckn r vb vddh vss div_slatr rl={rl} m={m}
xmm dmn dmo fn mi_n vref ckn ckp vb vddh vss div_mlat rl={rl} m={m}
xms mq mn dmn dmo ckp ckn r vb vddh vss div_slatr rl={rl} m={m}
xand mpk mq mn pp pn vref vb vddh vss div_and rl={rla} m={ma}
.ends div_cml23r

* TSPC rising-edge flip-flop, inverting
.subckt div_tspc qb d ck vdd vss w3=0.3u w2=0.6u
xp1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.228p ps=1.88u pd=0.76u
xp2 x ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.204p ps=0.76u pd=1.88u
xn1 x d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* w2 must discharge y before the output stage pulls qb: qb dips at edges that leave it high
xn2 y x n2 vss sg13_lv_nmos w={w2} l=0.13u as={w2*0.38u} ad={w2*0.34u} ps=0.76u pd={2*(w2+0.34u)}
xn3 n2 ck vss vss sg13_lv_nmos w={w2} l=0.13u as={w2*0.34u} ad={w2*0.38u} ps={2*(w2+0.34u)} pd=0.76u
xp4 qb y vdd vdd sg13_lv_pmos w={2*w3} l=0.13u as={2*w3*0.34u} ad={2*w3*0.34u} ps={2*(2*w3+0.34u)} pd={2*(2*w3+0.34u)}
xn4 qb ck n3 vss sg13_lv_nmos w={w3} l=0.13u as={w3*0.38u} ad={w3*0.34u} ps=0.76u pd={2*(w3+0.34u)}
xn5 n3 y vss vss sg13_lv_nmos w={w3} l=0.13u as={w3*0.34u} ad={w3*0.38u} ps={2*(w3+0.34u)} pd=0.76u
.ends div_tspc

* inverter
.subckt div_inv y a vdd vss wn=0.3u wp=0.6u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends div_inv

.subckt div div_out ck8 ckp ckn p3 p2 p1 p0 rst ib vddh vdd vss

* bias
* mirror reference; 3 k (0.15 V) so the tails' unit resistors set the ratios
xqref ib ib eref vss npn13G2 Nx=1
xrref eref vss vss rppd w=0.5u l=5.63u
* 1 pF: the tails kick the line through Ccb (10 mV without it); pole at 45 MHz
xcib ib vss cap_cmim w=26u l=26u
* vref = vddh - 0.175 V, 50 uA into 3.5 k
* 21 k drops 1.05 V: without it xqvr held 2.3 V and its base current reversed
xrcvr vref cvr vss rppd w=0.5u l=41.1u
xqvr cvr ib evr vss npn13G2 Nx=1
xrevr evr vss vss rppd w=0.5u l=5.63u
xrvr vddh vref vss rppd w=0.5u l=6.61u
* 100 fF to vddh holds vref against the reference bases' kick-back
xcvr vref vddh cap_cmim w=8u l=8u

* input followers, 100 uA a side: cell 1's eight clock bases slew 0.3 V in 60 ps
xefi c1p c1n ckp ckn ib vddh vss div_ef m=2

* reset
xirst rstb rst vdd vss div_inv
* rr for cells 2 and 3: 2.0 V in reset keeps the slaves' tails under 1.6 V; 0.95 V running
xrr1 vddh rr vss rppd w=0.5u l=39.1u
xrr2 rr vss vss rppd w=0.5u l=157.2u
xrr3 rr srr vss rppd w=0.5u l=25.3u
xsrr srr rstb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* rsa for cell 1 at level A; 150 fF makes it cross vref after rr has settled
xrsa1 vddh rsa vss rppd w=0.5u l=13.5u
xrsa2 rsa ssa vss rppd w=0.5u l=70.6u
xssa ssa rstb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsa rsa vss cap_cmim w=10u l=10u
* rsa retimed on the input clock: rs1 falls at the releasing edge
xsm rsm rsmo rsa vref c1n c1p ib vddh vss div_lat1 rl=13.5u m=1
xss rs1 rs1b rsmo rsm c1p c1n ib vddh vss div_slat rl=13.5u m=1

* cell 1, up to 5.1 GHz: 150 uA latches, 2.33 k loads (25 ps with 10 fF)
xc1 f1p f1n m1n m2n c1p c1n pb0 pbr rs1 vref ib vddh vss div_cml23s rl=4.32u m=3 rla=13.5u ma=1
xef1 c2p c2n f1p f1n ib vddh vss div_ef m=1
* cell 2: 100 uA, 3.5 k
xc2 f2p f2n m2n m3n c2p c2n pb1 pbr rr vref ib vddh vss div_cml23r rl=6.61u m=2 rla=13.5u ma=1
xef2 c3p c3n f2p f2n ib vddh vss div_ef m=1
* cell 3: 100 uA, 3.5 k (at 50 uA it missed its half period at 6 GHz at ss_hot)
xc3 f3p f3n m3n m4n c3p c3n pb2 pbr rr vref ib vddh vss div_cml23r rl=6.61u m=2 rla=13.5u ma=1

* ck8: F3 to level B, then a divider to level C, 0.6 of level B
* a divider, not a sink, keeps lc off the mirror line and under 1.32 V unbiased
xqlp vddh f3p lbp vss npn13G2 Nx=1
xqln vddh f3n lbn vss npn13G2 Nx=1
xrsp lbp lcp vss rppd w=0.5u l=27.3u
xrsn lbn lcn vss rppd w=0.5u l=27.3u
* 20 fF across and 8.5 fF down: flat in frequency, so an edge ignores earlier duty
xcsp lbp lcp cap_cmim w=3.65u l=3.65u
xcsn lbn lcn cap_cmim w=3.65u l=3.65u
xrdp lcp vss vss rppd w=0.5u l=41.1u
xrdn lcn vss vss rppd w=0.5u l=41.1u
xcdp lcp vss cap_cmim w=2.38u l=2.38u
xcdn lcn vss cap_cmim w=2.38u l=2.38u

* comparator on a 60 uA tail: a tail-less pair followed the common level's kicks
xmc1 cd lcn cs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2 cko lcp cs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc3 cd cd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc4 cko cd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail bias 20 uA, L = 0.5 um for output resistance
xmct cs gt vss vss sg13_lv_nmos w=1u l=0.5u m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcd gt gt vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrct vdd gt vss rppd w=0.5u l=50.9u

* cki times div_out (light load); ck8 swings fully into 30 fF at 900 MHz at ss_hot
xick cki cko vdd vss div_inv wn=0.5u wp=1u
xick8 ck8 cko vdd vss div_inv wn=1u wp=2u

* cell 4, F flip-flop: x = F or (M and p3) in the first stage
xf4p1 f4a fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.228p ps=1.88u pd=0.76u
xf4p2 f4b mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.228p ps=1.88u pd=0.76u
xf4p3 f4a p3b f4b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=0.76u pd=0.76u
xf4p4 f4x cki f4a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.204p ps=0.76u pd=1.88u
xf4n1 f4x fb f4c vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.102p ps=0.76u pd=1.28u
xf4n2 f4c mb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.114p ps=1.28u pd=0.76u
xf4n3 f4c p3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.114p ps=1.28u pd=0.76u
xf4p5 f4y cki vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 1.2 um second stage: small dips on fb at the edges that leave it high
xf4n4 f4y f4x f4d vss sg13_lv_nmos w=1.2u l=0.13u as=0.456p ad=0.408p ps=0.76u pd=3.08u
xf4n5 f4d cki vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.456p ps=3.08u pd=0.76u
xf4p6 fb f4y vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf4n6 fb cki f4e vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.102p ps=0.76u pd=1.28u
xf4n7 f4e f4y vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.114p ps=1.28u pd=0.76u
* fs = not F, static (fb glitches)
xif4 f4 fb vdd vss div_inv wn=0.5u wp=1u
xifs fs f4 vdd vss div_inv wn=0.3u wp=0.6u

* M flip-flop: 0.6 um output for the timing edge, 1.2 um second stage against dips
xm4 mb f4 cki vdd vss div_tspc w3=0.6u w2=1.2u

* reset pull-ups: cki is low in reset, so the output stages float and these win
xrf4 fb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrm4 mb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* div_out into the DTC input, 15 fF and the route
xido div_out mb vdd vss div_inv wn=1u wp=2u

* mod_in of cell 3: F4 at level A, held by a latch that closes as F3 rises
* 4 um switch: at 1 um it saturated near 27 uA at ss_hot; no tail to kick the ib line
xrlf4 vddh f4n vss rppd w=0.5u l=13.5u
xrsf4 f4n sf4 vss rppd w=0.5u l=70.6u
xsf4 sf4 f4 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlm4 x4 m4n f4n vref lbn lbp ib vddh vss div_lat1 rl=6.61u m=2

* p: inverters, then latches open for the ck8 period that ends at the div_out edge
xip0 pi0 p0 vdd vss div_inv
xip1 pi1 p1 vdd vss div_inv
xip2 pi2 p2 vdd vss div_inv
xip3 pi3 p3 vdd vss div_inv
xtn0 s0 f4 pi0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp0 s0 fs pi0 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn1 s1 f4 pi1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp1 s1 fs pi1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn2 s2 f4 pi2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp2 s2 fs pi2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn3 p3b f4 pi3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp3 p3b fs pi3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* p0..p2 to level B: 0.62 vddh high, 0.48 low (switch on), pbr the midpoint
xrt0 vddh pb0 vss rppd w=0.5u l=78.5u
xrb0 pb0 vss vss rppd w=0.5u l=128.3u
xrw0 pb0 sw0 vss rppd w=0.5u l=151u
xsw0 sw0 s0 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt1 vddh pb1 vss rppd w=0.5u l=78.5u
xrb1 pb1 vss vss rppd w=0.5u l=128.3u
xrw1 pb1 sw1 vss rppd w=0.5u l=151u
xsw1 sw1 s1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt2 vddh pb2 vss rppd w=0.5u l=78.5u
xrb2 pb2 vss vss rppd w=0.5u l=128.3u
xrw2 pb2 sw2 vss rppd w=0.5u l=151u
xsw2 sw2 s2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrtr vddh pbr vss rppd w=0.5u l=78.5u
xrbr pbr vss vss rppd w=0.5u l=96u
.ends div
