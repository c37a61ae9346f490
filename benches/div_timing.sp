div_timing: divider, the modulus timing contract (p changed 3 ns and 7 ns after a div_out edge) and the reset release
* The contract: the logic changes p 3 to 7 ns after a div_out rising edge; the new value sets the
* length of the period that starts at the next div_out rising edge, and the period in progress
* keeps its length. So the period that starts at a div_out rising edge lasts 16 + p input cycles,
* p being the value on the p lines at that edge.
* Two dividers run at once, each with its own copy of the logic fixture: case a writes p 3 ns after
* each div_out rising edge, case b 7 ns after, stepping through a ring of 19 values, 12 11 13 12 14 13
* 15 14 11 15 12 13 14 12 13 11 14 15 11, with 80 ps CMOS edges on 30 fF of route. The ring holds
* N = 27 and 31 (the integer words' edge pairs 28 27 29 28 and 30 29 31 30), every change of p0 and p1
* in both directions among 12, 13 and 14, and every change of p2 (to and from 11, from and to each of
* 12 to 15).
* Prints the length of each measured period in input cycles (len_a1 .. len_a21, len_b1 .. len_b21),
* the value of p at the edge that starts it (p_a1 .. p_b21), timing_errors = the number of periods,
* over both cases, whose length is not 16 + p (0 expected), edge_dev_ps = the largest
* |length - 16 - p| in ps (how far a div_out edge moves with the recent values of p), and over both
* cases n27 and n31 (periods of 27 and 31 cycles) and p2_changes (periods whose p2 differs from the
* period before).
* Reset: rst is high from the start and falls at 20 ns (case a) and 20 ns + a quarter input period
* (case b), rises again at 262 ns and falls at 272 ns (a) and 272 ns + a quarter period (b), half a
* period on from the first two: four releases, a quarter period apart. For each
* (rel_a1, rel_b1, rel_a2, rel_b2) it prints rel_edge_ps_X (rst falling at vdd/2 to the releasing
* edge: the input rising edge at which the retimed reset inside falls), first_cycles_X (releasing
* edge to the first div_out rising edge, in input cycles), first_len_X and next_len_X (the two
* periods after that edge, in input cycles, with first_p_X and next_p_X, the p that starts each),
* and how the first edge is made: ck8_first_cycles_X (releasing edge to the first ck8 rising edge,
* launched by the next input edge), ck8_gap_cycles_X (8 input cycles to the second ck8 rising edge)
* and ck8_to_div_ps_X (that ck8 edge to div_out through cell 4).
* reset_errors counts releases whose first_cycles is off the first release's by more than 0.1
* cycle, or whose periods are not 16 + p; held_high counts div_out or ck8 above vdd/2 while rst
* is high (both 0 expected).
* Each divider sees what it sees in the design: divbuf on a ring node, the 6 fF clock route, a
* 50 uA reference from the bias block (case a on ib_div, case b on ib_pd, which carries the same
* 50 uA), div_out into 15 fF (the DTC input), ck8 into 30 fF, rst from the logic (80 ps edges on
* 30 fF of route).
.options method=trap
* Start: the supplies of the ring fixture, the divbuf and the divider rise from 0 in 2 ns and the
* ring current starts after that (ngspice finds no dependable operating point for the divider's
* latches and TSPC nodes at full supply; from 0 every node is defined); the bias block stays on dc.

* ring node pairs, fixture (one a case): a DCO stage's 393 ohm rppd loads on the fixture's vddh and
* its 0.85 mA switched between them with 100 ps ramps (0.33 V a side), 2.875 GHz
Vring vring 0 PWL(0 0 2n {vddh})
XRrpa vring rpa 0 rppd w=2u l=2.76u
XRrna vring rna 0 rppd w=2u l=2.76u
Iswpa rpa 0 PULSE(0 0.85m 2n 100p 100p 73.913p 347.826p)
Iswna rna 0 PULSE(0 0.85m 2.173913n 100p 100p 73.913p 347.826p)
XRrpb vring rpb 0 rppd w=2u l=2.76u
XRrnb vring rnb 0 rppd w=2u l=2.76u
Iswpb rpb 0 PULSE(0 0.85m 2n 100p 100p 73.913p 347.826p)
Iswnb rnb 0 PULSE(0 0.85m 2.173913n 100p 100p 73.913p 347.826p)

* bias block on its own copies of the supplies; the unused outputs end in diode fixtures inside the
* bias output compliance
Vbh vbh 0 {vddh}
Vbd vbd 0 {vdd}
Xbias ib_dco iba ibb ibba ibbb ib_db2 ib_db3 ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7
+ vbh vbd 0 bias
XDt1  ib_dco ib_dco 0 0 npn13G2 Nx=1
XDt2  ib_db2 ib_db2 0 0 npn13G2 Nx=1
XDt3  ib_db3 ib_db3 0 0 npn13G2 Nx=1
XDt4  ib_b0  ib_b0  0 0 npn13G2 Nx=1
XDt5  ib_b1  ib_b1  0 0 npn13G2 Nx=1
XDt6  ib_b2  ib_b2  0 0 npn13G2 Nx=1
XDt7  ib_b3  ib_b3  0 0 npn13G2 Nx=1
XDt8  ib_b4  ib_b4  0 0 npn13G2 Nx=1
XDt9  ib_b5  ib_b5  0 0 npn13G2 Nx=1
XDt10 ib_b6  ib_b6  0 0 npn13G2 Nx=1
XDt11 ib_b7  ib_b7  0 0 npn13G2 Nx=1

* divbufs on the ring nodes, the clock route of the top netlist (6 fF a side)
Vdbh vdbh 0 PWL(0 0 2n {vddh})
Xdba ckpa ckna rpa rna ibba vdbh 0 divbuf
Xdbb ckpb cknb rpb rnb ibbb vdbh 0 divbuf
Cwpa ckpa 0 6f
Cwna ckna 0 6f
Cwpb ckpb 0 6f
Cwnb cknb 0 6f

* the dividers, on their own supplies
Vh vh 0 PWL(0 0 2n {vddh})
Vd vd 0 PWL(0 0 2n {vdd})
Xdiva doa ck8a ckpa ckna p3a p2a p1a p0a rsa iba vh vd 0 div
Xdivb dob ck8b ckpb cknb p3b p2b p1b p0b rsb ibb vh vd 0 div
* rst: high with the supply from time 0; releases a quarter input period (86.957 ps) apart: 252 ns
* is 724.5 input periods
Vrsa rsa 0 PWL(0 0 2n {vdd} 19.96n {vdd} 20.04n 0 261.96n 0 262.04n {vdd} 271.96n {vdd} 272.04n 0)
Vrsb rsb 0 PWL(0 0 2n {vdd} 20.047n {vdd} 20.127n 0 261.96n 0 262.04n {vdd} 272.047n {vdd} 272.127n 0)
Cwrsa rsa 0 30f
Cwrsb rsb 0 30f
Cdoa doa 0 15f
Cdob dob 0 15f
Cck8a ck8a 0 30f
Cck8b ck8b 0 30f

* the logic, fixture: each div_out rising edge, delayed 3 ns (case a) or 7 ns (case b), steps a
* one-hot ring of 19 states; p3 = 1, and p2, p1 and p0 are each the OR of the states whose p has
* that bit. XSPICE gates with 1 ps delays; dac bridges with 80 ps edges on 30 fF.
.model adc_th adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model dly3 d_buffer(rise_delay=3n fall_delay=3n)
.model dly7 d_buffer(rise_delay=7n fall_delay=7n)
.model dff1 d_dff(ic=1 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dff0 d_dff(ic=0 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model or11 d_or(rise_delay=1p fall_delay=1p)
.model or15 d_or(rise_delay=1p fall_delay=1p)
.model dac_p dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
Aadca [doa] [dka] adc_th
Adlya dka dkda dly3
As0a s18a dkda NULL NULL s0a NULL dff1
As1a s0a dkda NULL NULL s1a NULL dff0
As2a s1a dkda NULL NULL s2a NULL dff0
As3a s2a dkda NULL NULL s3a NULL dff0
As4a s3a dkda NULL NULL s4a NULL dff0
As5a s4a dkda NULL NULL s5a NULL dff0
As6a s5a dkda NULL NULL s6a NULL dff0
As7a s6a dkda NULL NULL s7a NULL dff0
As8a s7a dkda NULL NULL s8a NULL dff0
As9a s8a dkda NULL NULL s9a NULL dff0
As10a s9a dkda NULL NULL s10a NULL dff0
As11a s10a dkda NULL NULL s11a NULL dff0
As12a s11a dkda NULL NULL s12a NULL dff0
As13a s12a dkda NULL NULL s13a NULL dff0
As14a s13a dkda NULL NULL s14a NULL dff0
As15a s14a dkda NULL NULL s15a NULL dff0
As16a s15a dkda NULL NULL s16a NULL dff0
As17a s16a dkda NULL NULL s17a NULL dff0
As18a s17a dkda NULL NULL s18a NULL dff0
Ao2a [s0a s2a s3a s4a s5a s6a s7a s9a s10a s11a s12a s13a s14a s16a s17a] q2a or15
Ao1a [s1a s4a s6a s7a s8a s9a s12a s15a s16a s17a s18a] q1a or11
Ao0a [s1a s2a s5a s6a s8a s9a s11a s14a s15a s17a s18a] q0a or11
Adaca [q2a q1a q0a] [p2a p1a p0a] dac_p
Aadcb [dob] [dkb] adc_th
Adlyb dkb dkdb dly7
As0b s18b dkdb NULL NULL s0b NULL dff1
As1b s0b dkdb NULL NULL s1b NULL dff0
As2b s1b dkdb NULL NULL s2b NULL dff0
As3b s2b dkdb NULL NULL s3b NULL dff0
As4b s3b dkdb NULL NULL s4b NULL dff0
As5b s4b dkdb NULL NULL s5b NULL dff0
As6b s5b dkdb NULL NULL s6b NULL dff0
As7b s6b dkdb NULL NULL s7b NULL dff0
As8b s7b dkdb NULL NULL s8b NULL dff0
As9b s8b dkdb NULL NULL s9b NULL dff0
As10b s9b dkdb NULL NULL s10b NULL dff0
As11b s10b dkdb NULL NULL s11b NULL dff0
As12b s11b dkdb NULL NULL s12b NULL dff0
As13b s12b dkdb NULL NULL s13b NULL dff0
As14b s13b dkdb NULL NULL s14b NULL dff0
As15b s14b dkdb NULL NULL s15b NULL dff0
As16b s15b dkdb NULL NULL s16b NULL dff0
As17b s16b dkdb NULL NULL s17b NULL dff0
As18b s17b dkdb NULL NULL s18b NULL dff0
Ao2b [s0b s2b s3b s4b s5b s6b s7b s9b s10b s11b s12b s13b s14b s16b s17b] q2b or15
Ao1b [s1b s4b s6b s7b s8b s9b s12b s15b s16b s17b s18b] q1b or11
Ao0b [s1b s2b s5b s6b s8b s9b s11b s14b s15b s17b s18b] q0b or11
Adacb [q2b q1b q0b] [p2b p1b p0b] dac_p
Vp3a p3a 0 {vdd}
Vp3b p3b 0 {vdd}
Cwp2a p2a 0 30f
Cwp1a p1a 0 30f
Cwp0a p0a 0 30f
Cwp2b p2b 0 30f
Cwp1b p1b 0 30f
Cwp0b p0b 0 30f

* 305 ns, 5 ps steps (70 an input period); periods measured from the first edge after 25 ns
.tran 5p 305n 0 5p

.control
run
let fin = 2.875e9
meas tran vdm find v(vd) at=20n
let vth = vdm/2
let timing_errors = 0
let edge_dev_ps = 0
let n27 = 0
let n31 = 0
let p2_changes = 0
set cases = ( a b )
foreach c $cases
  let k = 1
  let p2prev = -1
  while k le 21
    let k1 = k + 1
    meas tran t1 when v(do$c)=$&vth rise=$&k td=25n
    meas tran t2 when v(do$c)=$&vth rise=$&k1 td=25n
    meas tran v3 find v(p3$c) at=$&t1
    meas tran v2 find v(p2$c) at=$&t1
    meas tran v1 find v(p1$c) at=$&t1
    meas tran v0 find v(p0$c) at=$&t1
    let pv = 8*(v3 gt vth) + 4*(v2 gt vth) + 2*(v1 gt vth) + (v0 gt vth)
    let per = (t2-t1)*fin
    let len_$c$&k = per
    let p_$c$&k = pv
    let timing_errors = timing_errors + (abs(per-16-pv) gt 0.5)
    let n27 = n27 + (abs(per-27) lt 0.5)
    let n31 = n31 + (abs(per-31) lt 0.5)
    let p2now = v2 gt vth
    let p2_changes = p2_changes + ((p2prev ge 0)*(p2now ne p2prev))
    let p2prev = p2now
    let dev = abs(per-16-pv)/fin*1e12
    let edge_dev_ps = (dev gt edge_dev_ps)*dev + (dev le edge_dev_ps)*edge_dev_ps
    print len_$c$&k p_$c$&k
    let k = k + 1
  end
end
print timing_errors edge_dev_ps n27 n31 p2_changes

* reset: the releasing edge is the input rising edge (ckp - ckn through 0) before the retimed
* reset rs1 falls (rs1 - rs1b through 0), which comes about 0.1 input period after it
let rsda = v(xdiva.rs1) - v(xdiva.rs1b)
let rsdb = v(xdivb.rs1) - v(xdivb.rs1b)
let reset_errors = 0
let held_high = 0
let first_ref = -1
let tper = 1/fin
let rel = vector(4)
let rel[0] = 20n
let rel[1] = 20.087n
let rel[2] = 272n
let rel[3] = 272.087n
let k = 0
foreach c a b a b
  let kk = k
  let run = 1 + floor(k/2)
  let tr0 = rel[kk] - 1n
  * a failed search keeps the old value: each starts from -1 and a miss counts as an error
  let trel = -1
  let trs = -1
  let te = -1
  let td1 = -1
  let td2 = -1
  let td3 = -1
  meas tran trel when v(rs$c)=$&vth fall=1 td=$&tr0
  meas tran trs when rsd$c=0 fall=1 td=$&trel
  let tw = trs - tper
  meas tran te when v(ckp$c)=v(ckn$c) rise=last from=$&tw to=$&trs
  meas tran td1 when v(do$c)=$&vth rise=1 td=$&trel
  let tk1 = -1
  let tk2 = -1
  meas tran tk1 when v(ck8$c)=$&vth rise=1 td=$&trel
  meas tran tk2 when v(ck8$c)=$&vth rise=2 td=$&trel
  let reset_errors = reset_errors + (tk1 lt trel) + (tk2 lt trel)
  let ck8_first_cycles_$c$&run = (tk1 - te)*fin
  let ck8_gap_cycles_$c$&run = (tk2 - tk1)*fin
  let ck8_to_div_ps_$c$&run = (td1 - tk2)*1e12
  meas tran td2 when v(do$c)=$&vth rise=2 td=$&trel
  meas tran td3 when v(do$c)=$&vth rise=3 td=$&trel
  let reset_errors = reset_errors + (trel lt 0) + (trs lt trel) + (te lt 0) + (td1 lt trel) + (td2 lt 0) + (td3 lt 0)
  meas tran v3 find v(p3$c) at=$&td1
  meas tran v2 find v(p2$c) at=$&td1
  meas tran v1 find v(p1$c) at=$&td1
  meas tran v0 find v(p0$c) at=$&td1
  let pv1 = 8*(v3 gt vth) + 4*(v2 gt vth) + 2*(v1 gt vth) + (v0 gt vth)
  meas tran v3 find v(p3$c) at=$&td2
  meas tran v2 find v(p2$c) at=$&td2
  meas tran v1 find v(p1$c) at=$&td2
  meas tran v0 find v(p0$c) at=$&td2
  let pv2 = 8*(v3 gt vth) + 4*(v2 gt vth) + 2*(v1 gt vth) + (v0 gt vth)
  let rel_edge_ps_$c$&run = (te - trel)*1e12
  let first_cycles_$c$&run = (td1 - te)*fin
  let first_len_$c$&run = (td2 - td1)*fin
  let next_len_$c$&run = (td3 - td2)*fin
  let first_p_$c$&run = pv1
  let next_p_$c$&run = pv2
  if first_ref < 0
    let first_ref = (td1 - te)*fin
  end
  let reset_errors = reset_errors + (abs((td1 - te)*fin - first_ref) gt 0.1)
  let reset_errors = reset_errors + (abs((td2 - td1)*fin - 16 - pv1) gt 0.5)
  let reset_errors = reset_errors + (abs((td3 - td2)*fin - 16 - pv2) gt 0.5)
  print rel_edge_ps_$c$&run first_cycles_$c$&run first_len_$c$&run first_p_$c$&run next_len_$c$&run next_p_$c$&run
  print ck8_first_cycles_$c$&run ck8_gap_cycles_$c$&run ck8_to_div_ps_$c$&run
  let k = k + 1
end
* held: from 5 ns (the supplies and the bias settled) to the first release, and through the second
foreach c a b
  meas tran dmax1 max v(do$c) from=5n to=19.9n
  meas tran cmax1 max v(ck8$c) from=5n to=19.9n
  meas tran dmax2 max v(do$c) from=264n to=272n
  meas tran cmax2 max v(ck8$c) from=264n to=272n
  let held_high = held_high + (dmax1 gt vth) + (cmax1 gt vth) + (dmax2 gt vth) + (cmax2 gt vth)
end
print reset_errors held_high
.endc
.end
