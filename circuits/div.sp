* div: programmable divider, N = 16 + p, p = p[3:0] (in use p = 12, 13, 14 and p = 0).
*
* Four 2/3 cells in a modulus chain. Cell k is clocked by the output F of cell k-1 (cell 1 by
* ckp/ckn); its modulus output M goes back to cell k-1 as that cell's modulus input. Per rising
* clock edge of a cell:
*     F <= not F and not (M and p_k)          (divide by 2, or by 3 once when M and p_k)
*     M <= F and mod_in                       (cell 4: mod_in = 1)
* so the chain divides by 16 + 8 p3 + 4 p2 + 2 p1 + p0.
* Cells 1 to 3 are HBT CML on vddh (two flip-flops of two latches each, and one AND gate for M and
* p_k). Cell 4 is CMOS TSPC on vdd, clocked by ck8 = the third cell's F made CMOS (2 + p3 pulses a
* period). div_out = M of cell 4: high for one ck8 period (8 to 15 input cycles), its rising edge
* one TSPC stage after a ck8 rising edge. Before that edge every cell has divided by 2 for at
* least 14 input cycles (the swallows fall 8 to 15 cycles after the previous edge), so its delay
* from the input does not depend on p.
* p enters through inverters on vdd and is held by latches that are transparent while F of cell 4
* is high: the ck8 period (8 input cycles) that ends at the div_out rising edge. They hold from that
* edge through every use of p (8 to 15 cycles after it), so the value on the p lines at a div_out
* rising edge sets the period that this edge starts; the logic changes p 3 to 7 ns after an edge,
* before the latches open again. p0..p2 reach the CML cells as static levels (dividers of vddh).
*
* CML levels: level A hangs from vddh (high = vddh, low = vddh - 0.35 V); level B is level A less
* one Vbe (emitter followers), for the clock pairs and the p pairs under the AND gates' top pairs.
* The master latches take two single-ended level-A inputs against vref = vddh - 0.175 V (an ECL
* NOR), which folds the cells' gating into the latches without a third level of series gating.
* Currents are mirrored from ib (50 uA) into qref (Nx=1 diode, 3 k rppd to vss); every tail is an
* Nx=1 npn with m units of the same 3 k resistor in parallel, so m x 50 uA (base currents aside).
* Loads are rppd w=0.5u: R = 140 ohm + 508 ohm/um x l; swing = I x R tracks the resistor corner.
* Every MOS is one finger: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u); series stacks share
* W x 0.38u inner diffusions.

* ---------------------------------------------------------------------------------------------
* CML master latch with a two-input ECL NOR: transparent while ckt is high (level B).
* nor = NOR(a, b), or = OR(a, b); a, b single-ended level A against vref.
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

* the same with a third input r: cell 1's F master, whose r is the retimed reset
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

* CML latch with one single-ended level-A input against vref: transparent while ckt is high.
* nor = not a, or = a.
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

* CML slave latch, differential: transparent while ckt is high. q = d.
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

* the slave with a reset: r (about 2.0 V, half a volt above the clock's high level) takes the whole
* tail current from the clock pair through its own device and pulls q low, whatever the clock. In
* use r sits near 0.9 V, under the tail node, and the device is off.
.subckt div_slatr q qb d db ckt ckh r vb vddh vss rl=6.61u m=1
xrq vddh q vss rppd w=0.5u l={rl}
xrqb vddh qb vss rppd w=0.5u l={rl}
xqd1 qb d e1 vss npn13G2 Nx=1
xqd2 q db e1 vss npn13G2 Nx=1
xqh1 qb q e2 vss npn13G2 Nx=1
xqh2 q qb e2 vss npn13G2 Nx=1
xqc1 e1 ckt t vss npn13G2 Nx=1
xqc2 e2 ckh t vss npn13G2 Nx=1
xqs q r t vss npn13G2 Nx=1
xqt t vb et vss npn13G2 Nx=1 m={m}
xre et vss vss rppd w=0.5u l=5.63u m={m}
.ends div_slatr

* CML AND, single-ended output: o = mp and pp. mp/mn level A on top, pp/pn level B below.
* Only o has a load: it feeds one base.
.subckt div_and o mp mn pp pn vb vddh vss rl=13.5u m=1
xro vddh o vss rppd w=0.5u l={rl}
xqm1 vddh mp e1 vss npn13G2 Nx=1
xqm2 o mn e1 vss npn13G2 Nx=1
xqp1 e1 pp t vss npn13G2 Nx=1
xqp2 o pn t vss npn13G2 Nx=1
xqt t vb et vss npn13G2 Nx=1 m={m}
xre et vss vss rppd w=0.5u l=5.63u m={m}
.ends div_and

* Emitter-follower pair, level A to level B, m x 50 uA per side.
.subckt div_ef op on ip in vb vddh vss m=1
xqfp vddh ip op vss npn13G2 Nx=1
xqfn vddh in on vss npn13G2 Nx=1
xqsp op vb esp vss npn13G2 Nx=1 m={m}
xrsp esp vss vss rppd w=0.5u l=5.63u m={m}
xqsn on vb esn vss npn13G2 Nx=1 m={m}
xrsn esn vss vss rppd w=0.5u l=5.63u m={m}
.ends div_ef

* CML 2/3 cell. ckp/ckn level B. fp/fn: F (level A); mn: not M (level A) to the previous cell;
* mi_n: not mod_in (level A) from the next cell; pp/pn: p_k (level B). Rising-edge flip-flops:
* masters transparent while the clock is low.
* Cell 1 (div_cml23s) is reset through a third input of its F master, rs (level A, retimed on the
* input clock), so F and then M clear on the input clock. Cells 2 and 3 (div_cml23r) stand still
* in reset, their clock being F of the cell before, so r clears both slaves directly; their masters
* are transparent while the clock is low and follow.
.subckt div_cml23s fp fn mn mi_n ckp ckn pp pn rs vref vb vddh vss rl=6.61u m=1 rla=13.5u ma=1
* F flip-flop: D = NOR(F, M and p, rs)
xfm dfn dfo fp mpk rs vref ckn ckp vb vddh vss div_mlat3 rl={rl} m={m}
xfs fp fn dfn dfo ckp ckn vb vddh vss div_slat rl={rl} m={m}
* M flip-flop: D = NOR(not F, not mod_in) = F and mod_in
xmm dmn dmo fn mi_n vref ckn ckp vb vddh vss div_mlat rl={rl} m={m}
xms mq mn dmn dmo ckp ckn vb vddh vss div_slat rl={rl} m={m}
* M and p_k for the swallow
xand mpk mq mn pp pn vb vddh vss div_and rl={rla} m={ma}
.ends div_cml23s

.subckt div_cml23r fp fn mn mi_n ckp ckn pp pn r vref vb vddh vss rl=6.61u m=1 rla=13.5u ma=1
xfm dfn dfo fp mpk vref ckn ckp vb vddh vss div_mlat rl={rl} m={m}
xfs fp fn dfn dfo ckp ckn r vb vddh vss div_slatr rl={rl} m={m}
xmm dmn dmo fn mi_n vref ckn ckp vb vddh vss div_mlat rl={rl} m={m}
xms mq mn dmn dmo ckp ckn r vb vddh vss div_slatr rl={rl} m={m}
xand mpk mq mn pp pn vb vddh vss div_and rl={rla} m={ma}
.ends div_cml23r

* TSPC rising-edge flip-flop (9 MOS), inverting: qb <= not d. w3 = width of the output stage's
* NMOS (the PMOS is twice that); w2 = width of the second stage's NMOS, which must discharge y
* before the output stage (clocked with y still precharged) pulls qb far: qb dips at each clock
* edge that leaves it high.
.subckt div_tspc qb d ck vdd vss w3=0.3u w2=0.6u
xp1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.228p ps=1.88u pd=0.76u
xp2 x ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.204p ps=0.76u pd=1.88u
xn1 x d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 y x n2 vss sg13_lv_nmos w={w2} l=0.13u as={w2*0.38u} ad={w2*0.34u} ps=0.76u pd={2*(w2+0.34u)}
xn3 n2 ck vss vss sg13_lv_nmos w={w2} l=0.13u as={w2*0.34u} ad={w2*0.38u} ps={2*(w2+0.34u)} pd=0.76u
xp4 qb y vdd vdd sg13_lv_pmos w={2*w3} l=0.13u as={2*w3*0.34u} ad={2*w3*0.34u} ps={2*(2*w3+0.34u)} pd={2*(2*w3+0.34u)}
xn4 qb ck n3 vss sg13_lv_nmos w={w3} l=0.13u as={w3*0.38u} ad={w3*0.34u} ps=0.76u pd={2*(w3+0.34u)}
xn5 n3 y vss vss sg13_lv_nmos w={w3} l=0.13u as={w3*0.34u} ad={w3*0.38u} ps={2*(w3+0.34u)} pd=0.76u
.ends div_tspc

* Inverter.
.subckt div_inv y a vdd vss wn=0.3u wp=0.6u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends div_inv

* ---------------------------------------------------------------------------------------------
.subckt div div_out ck8 ckp ckn p3 p2 p1 p0 rst ib vddh vdd vss

* ---- bias: ib (50 uA) into a diode with 3 k rppd degeneration (0.15 V, so the tails' unit
* resistors set the ratios); ib is the mirror line of every tail.
xqref ib ib eref vss npn13G2 Nx=1
xrref eref vss vss rppd w=0.5u l=5.63u
* 1 pF on the mirror line: the tails' switching kicks it through their base-collector capacitance
* (10 mV of ripple without it, partly carrying the last swallows into the div_out edge); with it the
* line's pole (3.5 k x 1 pF) sits at 45 MHz and also filters the bias block's noise.
xcib ib vss cap_cmim w=26u l=26u
* vref = vddh - 0.175 V: 50 uA into 3.5 k, half the 0.35 V swing of every cell; 100 fF to vddh
* holds it against kick-back from the six reference bases.
xqvr vref ib evr vss npn13G2 Nx=1
xrevr evr vss vss rppd w=0.5u l=5.63u
xrvr vddh vref vss rppd w=0.5u l=6.61u
xcvr vref vddh cap_cmim w=8u l=8u

* ---- input: emitter followers to level B, 100 uA per side: they drive the eight clock bases of
* cell 1 (about 20 fF) and slew 0.3 V in 60 ps, well inside a quarter period at 5.1 GHz; their
* bases are a light load on divbuf.
xefi c1p c1n ckp ckn ib vddh vss div_ef m=2

* ---- reset: rst enters through an inverter on vdd. rstb switches two vddh dividers through
* thick-oxide devices:
* rr, the reset of cells 2 and 3: 20 k from vddh and 80 k to vss (2.0 V, 0.8 vddh, in reset), 13 k
* more through a 4 um switch when running (about 0.95 V, under the slaves' tail nodes at every
* corner; 80 uA). 2.0 V keeps the slaves' tails under 1.6 V of Vce in reset, and about 40 fF of bases and
* route settle in 0.3 ns at release.
* rsa, the reset of cell 1 at level A against vref, as f4n below (7 k from vddh, 36 k through a
* switch). 150 fF on it (about 0.9 ns) makes rsa cross vref after rr has settled, so cells 2 and 3
* are running before F1 first rises.
* rs1 = rsa retimed on the input clock by a master-slave pair (50 uA each, 7 k loads: the input is
* settled and the output has a whole input cycle to reach cell 1's master): the input edge at which
* rs1 falls is the releasing edge. F1 first rises one input cycle after it, and div_out nine input
* cycles and the divider's own delay after it (no swallow can come before M4 first rises).
xirst rstb rst vdd vss div_inv
xrr1 vddh rr vss rppd w=0.5u l=39.1u
xrr2 rr vss vss rppd w=0.5u l=157.2u
xrr3 rr srr vss rppd w=0.5u l=25.3u
xsrr srr rstb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsa1 vddh rsa vss rppd w=0.5u l=13.5u
xrsa2 rsa ssa vss rppd w=0.5u l=70.6u
xssa ssa rstb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsa rsa vss cap_cmim w=10u l=10u
xsm rsm rsmo rsa vref c1n c1p ib vddh vss div_lat1 rl=13.5u m=1
xss rs1 rs1b rsmo rsm c1p c1n ib vddh vss div_slat rl=13.5u m=1

* ---- cell 1 (up to 5.1 GHz): 150 uA latches, 2.33 k loads (tau about 25 ps with 10 fF); at
* ss_hot it still divides at 5.5 GHz, against the 3.3 GHz needed there
xc1 f1p f1n m1n m2n c1p c1n pb0 pbr rs1 vref ib vddh vss div_cml23s rl=4.32u m=3 rla=13.5u ma=1
xef1 c2p c2n f1p f1n ib vddh vss div_ef m=1
* ---- cell 2 (up to 2.55 GHz): 100 uA latches, 3.5 k loads
xc2 f2p f2n m2n m3n c2p c2n pb1 pbr rr vref ib vddh vss div_cml23r rl=6.61u m=2 rla=13.5u ma=1
xef2 c3p c3n f2p f2n ib vddh vss div_ef m=1
* ---- cell 3 (up to 1.3 GHz): 100 uA latches, 3.5 k loads. At 50 uA (7 k) its nodes (about 20 fF)
* took 170 ps a time constant at ss_hot, and at 6 GHz in the M flip-flop's master missed its
* half period: no swallow in cells 1 and 2.
xc3 f3p f3n m3n m4n c3p c3n pb2 pbr rr vref ib vddh vss div_cml23r rl=6.61u m=2 rla=13.5u ma=1

* ---- ck8: F3 made CMOS. Emitter followers to level B (about 1.65 V high at every corner: vddh
* and Vbe move together), then a divider to level C: 14 k to lc, 21 k to vss, so lc = 0.6 of
* level B (about 1.0 V high, 0.8 V low). A divider and not a current sink: lc does not follow the
* mirror line, and without bias it still stays below the LV gates' 1.32 V (1.23 V at most).
* 20 fF across the 14 k and 8.5 fF (plus about 5 fF of the node) to vss make it flat in frequency,
* so an edge does not depend on the duty of the cycles before it.
xqlp vddh f3p lbp vss npn13G2 Nx=1
xqln vddh f3n lbn vss npn13G2 Nx=1
xrsp lbp lcp vss rppd w=0.5u l=27.3u
xrsn lbn lcn vss rppd w=0.5u l=27.3u
xcsp lbp lcp cap_cmim w=3.65u l=3.65u
xcsn lbn lcn cap_cmim w=3.65u l=3.65u
xrdp lcp vss vss rppd w=0.5u l=41.1u
xrdn lcn vss vss rppd w=0.5u l=41.1u
xcdp lcp vss cap_cmim w=2.38u l=2.38u
xcdn lcn vss cap_cmim w=2.38u l=2.38u
* Comparator: NMOS pair with a 60 uA tail and a PMOS mirror to vdd; cko = not F3. The tail keeps
* its delay on the difference of lcp and lcn; a tail-less pair also followed their common level,
* which moves with the mirror line, and that carried the last swallows into the div_out edge.
* Tail bias: 20 uA through 26 k from vdd into a diode (L = 0.5 um for output resistance), x3.
xmc1 cd lcn cs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2 cko lcp cs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc3 cd cd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc4 cko cd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmct cs gt vss vss sg13_lv_nmos w=1u l=0.5u m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcd gt gt vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrct vdd gt vss rppd w=0.5u l=50.9u
* cki = F3, the TSPC clock of cell 4 (light load, it times div_out); ck8 = F3 on its own inverter
* for the pin (the logic's counter and 30 fF of route), sized to swing fully at 900 MHz at ss_hot
xick cki cko vdd vss div_inv wn=0.5u wp=1u
xick8 ck8 cko vdd vss div_inv wn=1u wp=2u

* ---- cell 4: TSPC on cki (= ck8). F flip-flop: D = not F and not (M and p3), with the gate in the first
* stage (x = F or (M and p3)); the outputs are the complements fb, mb.
xf4p1 f4a fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.228p ps=1.88u pd=0.76u
xf4p2 f4b mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.228p ps=1.88u pd=0.76u
xf4p3 f4a p3b f4b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.228p ps=0.76u pd=0.76u
xf4p4 f4x cki f4a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.228p ad=0.204p ps=0.76u pd=1.88u
xf4n1 f4x fb f4c vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.102p ps=0.76u pd=1.28u
xf4n2 f4c mb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.114p ps=1.28u pd=0.76u
xf4n3 f4c p3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.114p ps=1.28u pd=0.76u
xf4p5 f4y cki vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* second stage 1.2 um against the output stage's 0.3 um: small dips on fb at the edges that leave
* it high (fb sets f4, the p latches' clock)
xf4n4 f4y f4x f4d vss sg13_lv_nmos w=1.2u l=0.13u as=0.456p ad=0.408p ps=0.76u pd=3.08u
xf4n5 f4d cki vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.456p ps=3.08u pd=0.76u
xf4p6 fb f4y vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xf4n6 fb cki f4e vss sg13_lv_nmos w=0.3u l=0.13u as=0.114p ad=0.102p ps=0.76u pd=1.28u
xf4n7 f4e f4y vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.114p ps=1.28u pd=0.76u
* f4 = F: the M flip-flop's input and the p latches' clock; fs = not F, static (fb glitches)
xif4 f4 fb vdd vss div_inv wn=0.5u wp=1u
xifs fs f4 vdd vss div_inv wn=0.3u wp=0.6u
* M flip-flop: M <= F
* its output stage drives div_out's inverter (0.6 um, for the timing edge); its second stage
* (1.2 um) keeps the dip on mb at the ck8 edges that leave it high small
xm4 mb f4 cki vdd vss div_tspc w3=0.6u w2=1.2u
* reset: F and M of cell 4 cleared (fb, mb high, so div_out is low). cki is low in reset (F3 is
* held at 0), so both output stages float and these pull-ups do not fight them.
xrf4 fb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrm4 mb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* div_out = M: one inverter sized for the DTC input, 15 fF and the route
xido div_out mb vdd vss div_inv wn=1u wp=2u
* mod_in of cell 3 (= M of cell 4 while cell 3 samples it): F of cell 4 at level A, held by a CML
* latch that closes when F3 (= ck8) rises. That is the edge at which M takes the value of F, and the
* latch reopens only when F3 falls, at cell 3's next edge (after its masters have closed). F4 then
* has a whole ck8 period (8 input cycles) to arrive, where M of cell 4 would have had one cell 3
* period (4 cycles) less the CMOS delays.
* Level A from F4 by a divider: 7 k from vddh, and 36 k through a thick-oxide switch (f4n reaches
* vddh while it is off) to vss: low = vddh - 0.35 V, 50 uA. The switch is 4 um wide: at 1 um it
* saturated near 27 uA at ss_hot (Vgs = 1.14 V) and left f4n only 30 mV under vref. No tail on the ib line:
* a switched tail's emitter jumps and kicks the mirror line that sets every swing.
xrlf4 vddh f4n vss rppd w=0.5u l=13.5u
xrsf4 f4n sf4 vss rppd w=0.5u l=70.6u
xsf4 sf4 f4 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlm4 x4 m4n f4n vref lbn lbp ib vddh vss div_lat1 rl=6.61u m=2

* ---- p: input inverters, then latches transparent while F = 1, i.e. for the cki period that ends
* at the div_out rising edge (8 input cycles, about 2.7 ns); they hold from that edge through the
* cells' uses (8 to 15 cycles after it). s_k = not p_k.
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
* p0..p2 to level B by dividers of vddh, for the AND gates' lower pair: 40 k from vddh and 65 k to
* vss (high = 0.62 vddh, 1.55 V), 77 k more through a thick-oxide switch (2 um, about 4 k on)
* when s_k = 1 (p_k = 0): low = 0.48 vddh, 1.2 V; pbr = 0.55 vddh, the midpoint. Static lines, settled within
* 2 ns of the latch opening; no tails on the ib line (see f4n).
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
