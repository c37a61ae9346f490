dco_tune bench: DCO tuning curves, band overlap and fine step, with every load the ring sees
* The DCO with its four divider clock buffers (divbuf on each stage: the first drives the divider, the
* others are its biased replicas), eight phase buffers (phbuf, phases k and k+4 from stage k) each
* loaded by four lane samplers (lane_load, on the bench's own supply vddl), the route estimates of the
* top netlist (10 fF a ring node) and the bias block feeding every ib pin.
*
* One transient (trap, 5 ps maximum step): the ring starts from a kick on stage 0 (the .ic below: a
* symmetric ring can rest at its DC point) and runs on while the .control loop pauses it, alters the
* code sources and resumes, so no code restarts the oscillator. Each code holds for a settle time,
* then its frequency is the least-squares slope of the o0 rising crossings (o0p - o0n through zero,
* each placed by inverse cubic interpolation through the four points around it) over a window.
* The settle times come from per-cycle frequency records of this bench at tt: about 1% of the move
* is left after a band step (0.4 MHz of a 27 MHz band step) and about 1 kHz after a 1-LSB or carry
* step; on the staircase 0.7% of each line's step is left, the same for every line, so that the
* differences of successive windows keep the line weights.
*   part 1: the 64 bands at fine 0 (band 0 up to 63), then at fine 2047 (63 down to 0); settle
*           0.8 ns plus 0.4 ns per doubling of the band units switched (3.2 ns for the 63-unit
*           carry; 8 ns after the full-scale fine move in band 63), window 3.15 periods (at least
*           0.8 ns);
*   part 2: in the band whose fine range holds 2.875 GHz with the most room on both sides, from the
*           top down: fine 2047, then 2046 2047 2046 (the binary node's top step), 1984 and 1920 (its
*           halves), 1919 1920 1919 (the carry into the last thermometer line), then 1792, 1664, ...,
*           0 (one thermometer line in at a time); settle 6 ns (5 ns at 2046 and 2047, 4 ns on the
*           thermometer staircase), window 3 ns (2.5 ns on the staircase).
* Prints (schematic; name = number):
*   f_low_ghz, f_high_ghz  lowest and highest frequency of the chain of overlapping bands that holds
*                          the band used for 2.875 GHz (every band at fine 0 and at fine 2047)
*   overlap_min            least overlap of adjacent bands over all 63 pairs, as a share of the larger
*                          of the two fine ranges: (f(b, 2047) - f(b+1, 0)) / range
*   fine_step_max_khz      largest fine step in the band used for 2.875 GHz (method below)
*   band_2875, band_step_mhz (to the next band at fine 0), fine_range_mhz, fine_step_avg_khz,
*   therm_step_mhz (mean thermometer step), fine_step_model_khz, fine_step_carry_khz,
*   fine_step_top_khz, rho, fine_drift_khz (f at 2046 in its second window less its first, 16 ns
*   apart, 14 ns after the band change: the band's settling tail and any drift, which the A-B-A
*   means below cancel to first order), dco_mw (vddh and vdd of the DCO, averaged over the window
*   at fine 1024; the bias block's 100 uA reference is not in it),
*   failed_windows, and the curves as "curve band f0_ghz f1_ghz" and "fine code f_ghz df_khz" lines
*   (df from the fine-0 window, so that 1-LSB steps show).
* Fine step method. Every fine code step moves PMOS units of the sixteen identical attenuation nodes,
* each step being the net weight of the units moved at their unit counts n (units in on the node),
* largest at small n (the node's smallest capacitance). With s the node's capacitance at n = 0 in
* units, the unit from n to n-1 weighs 1/((s+n)(s+n-1)); the binary node's halves (1920 -> 1984:
* n 128 -> 64; 1984 -> 2046: n 64 -> 2) give rr = (s+128)/(s+2), hence s and the ratio of the top unit
* to the node's mean unit, rho = (s+128)/(s+1). The largest step is then the largest thermometer step
* (a line fitted to the fifteen, at the top one) / 128 x rho: fine_step_model_khz. Two direct 1-LSB
* steps check it, each as the middle window of an A-B-A triple against the mean of the two A windows
* (a linear drift cancels): the carry into the last thermometer line (1919 -> 1920: 128 units out of
* the last thermometer node as 127 go into the binary node, so its net is the top unit n 1 -> 0, the
* largest unit of the code range, at the top of the band) and the binary node's top step
* (2046 -> 2047, n 2 -> 1). fine_step_max_khz is the largest of the three. The other fourteen
* carries pair other thermometer nodes (on other ring nodes) with the binary node and are not
* measured here. A 1-LSB step is 1.2e-5 to 1.5e-5 of the frequency; at a 5 ps step the cubic
* crossings resolved a 3 ns window to about 1 kHz, and runs of the same steps with other histories,
* settle times and windows agreed with these within 3 kHz.
* A window with fewer than three crossings voids the run (failed_windows; the range figures are then
* set to fail).
* The 7 ps step reads every frequency about 0.2% low (trap's phase error: 0.12% below a 5 ps step at
* 2.85 GHz, which reads 2.3 MHz below 2.5 ps at 2.76 GHz); steps and overlap shares move by that share
* only. 5 ps took over 45 minutes at ff_cold beside the other sign-off benches.
* Fixtures: the supplies, the code-line sources (1.2 k and the line's 30 fF route: 80 ps edges as the
* logic's), divck_load on each divbuf output, diode terminations of the unused bias outputs, lane_load.
.include $ROOT/benches/lane_load.sp
.include $ROOT/benches/divck_load.sp
.options method=trap

* ---- supplies: the DCO on its own vddh source (its power is measured), the rest on vddh, the lanes
* on vddl, which follows vddh as the receiver's 2.5 V rail does
Vhd vhd 0 {vddh}
Vh vddh 0 {vddh}
Vd vdd 0 {vdd}
Vl vddl 0 {vddh}

* ---- bias block: every ib pin of the bench's cells; ib_div and ib_pd end in diode fixtures
Xbias ib_dco ib_div ib_pd ib_db0 ib_db1 ib_db2 ib_db3
+ ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7 vddh vdd 0 bias
XDt1 ib_div ib_div 0 0 npn13G2 Nx=1
XDt2 ib_pd  ib_pd  0 0 npn13G2 Nx=1

* ---- DCO
Xdco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0
+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib_dco vhd vdd 0 dco
* route estimates of the top netlist: each ring node to its divbuf and two phbufs, 10 fF
Cw0p o0p 0 10f
Cw0n o0n 0 10f
Cw1p o1p 0 10f
Cw1n o1n 0 10f
Cw2p o2p 0 10f
Cw2n o2n 0 10f
Cw3p o3p 0 10f
Cw3n o3n 0 10f

* ---- divider clock buffers: divbuf0 drives the divider's clock input, divbuf1..3 are its replicas
Xdb0 ck0p ck0n o0p o0n ib_db0 vddh 0 divbuf
Xdb1 ck1p ck1n o1p o1n ib_db1 vddh 0 divbuf
Xdb2 ck2p ck2n o2p o2n ib_db2 vddh 0 divbuf
Xdb3 ck3p ck3n o3p o3n ib_db3 vddh 0 divbuf
Xdl0 ck0p ck0n vddh 0 divck_load
Xdl1 ck1p ck1n vddh 0 divck_load
Xdl2 ck2p ck2n vddh 0 divck_load
Xdl3 ck3p ck3n vddh 0 divck_load

* ---- phase buffers: phase k from stage k, phase k+4 from the same stage crossed; lanes on vddl
Xpb0 ph0p ph0n o0p o0n ib_b0 vddh 0 phbuf
Xpb1 ph1p ph1n o1p o1n ib_b1 vddh 0 phbuf
Xpb2 ph2p ph2n o2p o2n ib_b2 vddh 0 phbuf
Xpb3 ph3p ph3n o3p o3n ib_b3 vddh 0 phbuf
Xpb4 ph4p ph4n o0n o0p ib_b4 vddh 0 phbuf
Xpb5 ph5p ph5n o1n o1p ib_b5 vddh 0 phbuf
Xpb6 ph6p ph6n o2n o2p ib_b6 vddh 0 phbuf
Xpb7 ph7p ph7n o3n o3p ib_b7 vddh 0 phbuf
Xll0 ph0p ph0n vddl 0 lane_load
Xll1 ph1p ph1n vddl 0 lane_load
Xll2 ph2p ph2n vddl 0 lane_load
Xll3 ph3p ph3n vddl 0 lane_load
Xll4 ph4p ph4n vddl 0 lane_load
Xll5 ph5p ph5n vddl 0 lane_load
Xll6 ph6p ph6n vddl 0 lane_load
Xll7 ph7p ph7n vddl 0 lane_load

* ---- code lines: a source, 1.2 k and the line's 30 fF route (80 ps 10-90 % edges); set by alter
Vcb5 scb5 0 0
Rcb5 scb5 cb5 1.2k
Ccb5 cb5 0 30f
Vcb4 scb4 0 0
Rcb4 scb4 cb4 1.2k
Ccb4 cb4 0 30f
Vcb3 scb3 0 0
Rcb3 scb3 cb3 1.2k
Ccb3 cb3 0 30f
Vcb2 scb2 0 0
Rcb2 scb2 cb2 1.2k
Ccb2 cb2 0 30f
Vcb1 scb1 0 0
Rcb1 scb1 cb1 1.2k
Ccb1 cb1 0 30f
Vcb0 scb0 0 0
Rcb0 scb0 cb0 1.2k
Ccb0 cb0 0 30f
Vft14 sft14 0 0
Rft14 sft14 ft14 1.2k
Cft14 ft14 0 30f
Vft13 sft13 0 0
Rft13 sft13 ft13 1.2k
Cft13 ft13 0 30f
Vft12 sft12 0 0
Rft12 sft12 ft12 1.2k
Cft12 ft12 0 30f
Vft11 sft11 0 0
Rft11 sft11 ft11 1.2k
Cft11 ft11 0 30f
Vft10 sft10 0 0
Rft10 sft10 ft10 1.2k
Cft10 ft10 0 30f
Vft9 sft9 0 0
Rft9 sft9 ft9 1.2k
Cft9 ft9 0 30f
Vft8 sft8 0 0
Rft8 sft8 ft8 1.2k
Cft8 ft8 0 30f
Vft7 sft7 0 0
Rft7 sft7 ft7 1.2k
Cft7 ft7 0 30f
Vft6 sft6 0 0
Rft6 sft6 ft6 1.2k
Cft6 ft6 0 30f
Vft5 sft5 0 0
Rft5 sft5 ft5 1.2k
Cft5 ft5 0 30f
Vft4 sft4 0 0
Rft4 sft4 ft4 1.2k
Cft4 ft4 0 30f
Vft3 sft3 0 0
Rft3 sft3 ft3 1.2k
Cft3 ft3 0 30f
Vft2 sft2 0 0
Rft2 sft2 ft2 1.2k
Cft2 ft2 0 30f
Vft1 sft1 0 0
Rft1 sft1 ft1 1.2k
Cft1 ft1 0 30f
Vft0 sft0 0 0
Rft0 sft0 ft0 1.2k
Cft0 ft0 0 30f
Vfb6 sfb6 0 0
Rfb6 sfb6 fb6 1.2k
Cfb6 fb6 0 30f
Vfb5 sfb5 0 0
Rfb5 sfb5 fb5 1.2k
Cfb5 fb5 0 30f
Vfb4 sfb4 0 0
Rfb4 sfb4 fb4 1.2k
Cfb4 fb4 0 30f
Vfb3 sfb3 0 0
Rfb3 sfb3 fb3 1.2k
Cfb3 fb3 0 30f
Vfb2 sfb2 0 0
Rfb2 sfb2 fb2 1.2k
Cfb2 fb2 0 30f
Vfb1 sfb1 0 0
Rfb1 sfb1 fb1 1.2k
Cfb1 fb1 0 30f
Vfb0 sfb0 0 0
Rfb0 sfb0 fb0 1.2k
Cfb0 fb0 0 30f

* ---- start-up kick: stage 0 held unbalanced for the operating point, then released
.ic v(o0p)={vddh} v(o0n)={vddh-0.3}

.control
set noaskquit
save o0p o0n vdd vhd vhd#branch vd#branch
* ---- plan. Part 1: bands 0..63 at fine 0, then 63..0 at fine 2047. Part 2: the codes fcl in the
* band used for 2.875 GHz, each with its settle fst and window fwn (ns).
let nb = 64
let nf = 24
let f0 = vector(64)*0
let f1 = vector(64)*0
let fcl = vector(24)*0
let fst = vector(24)*0
let fwn = vector(24)*0
let ffl = vector(24)*0
let fcl[0] = 2047
let fcl[1] = 2046
let fcl[2] = 2047
let fcl[3] = 2046
let fcl[4] = 1984
let fcl[5] = 1920
let fcl[6] = 1919
let fcl[7] = 1920
let fcl[8] = 1919
let k = 0
while k < 9
  let fst[k] = 6
  let fwn[k] = 3
  let k = k + 1
end
let fst[1] = 5
let fst[2] = 5
let fst[3] = 5
* the thermometer staircase, one line in at a time: 1792 down to 0 (k = 9..23)
while k < 24
  let fcl[k] = 128*(23 - k)
  let fst[k] = 4
  let fwn[k] = 2.5
  let k = k + 1
end
let bsel = -1
let fg = 2
let bprev = 0
let fprev = 0
let pdco = 0
let nbad = 0
* ---- start-up at band 0, fine 0 (every line low)
let tnow = 2.5e-9
stop when time > $&tnow
tran 7p 2u 0 7p
let vhi = v(vdd)[length(v(vdd))-1]
let nprev = length(time)
let seg = 0
while seg < 2*nb + nf
  * ---- this segment's codes
  if seg < nb
    let bd = seg
    let fcv = 0
  else
    if seg < 2*nb
      let bd = 2*nb - 1 - seg
      let fcv = 2047
    else
      let bd = bsel
      let fcv = fcl[seg-2*nb]
    end
  end
  * ---- settle and window: a band step by the units it switches, a fine move from the plan
  let ub = 0
  foreach j 0 1 2 3 4 5
    let ub = ub + 2^$j*abs((floor(bd/2^$j) - 2*floor(bd/2^($j+1))) - (floor(bprev/2^$j) - 2*floor(bprev/2^($j+1))))
  end
  let tset = 0.8e-9 + 0.4e-9*ln(1 + ub)/ln(2)
  let tmw = 3.15e-9/fg
  if tmw < 0.8e-9
    let tmw = 0.8e-9
  end
  * band 0 at fine 0 first: 2.5 ns holds four periods at 1.6 GHz (1.5 ns held under three crossings at
  * ss_hot, where band 0 runs at 1.68 GHz), after 1.5 ns more for the kicked ring to build up
  if seg = 0
    let tset = 1.5e-9
    let tmw = 2.5e-9
  end
  if seg = nb
    let tset = 8e-9
  end
  if seg > 2*nb - 1
    let tset = 1e-9*fst[seg-2*nb]
    let tmw = 1e-9*fwn[seg-2*nb]
  end
  * ---- set the code lines
  foreach j 0 1 2 3 4 5
    let lv = vhi*(floor(bd/2^$j) - 2*floor(bd/2^($j+1)))
    alter vcb$j dc = $&lv
  end
  let tt = floor(fcv/128)
  let bb = fcv - 128*tt
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let lv = vhi*(tt gt $i)
    alter vft$i dc = $&lv
  end
  foreach j 0 1 2 3 4 5 6
    let lv = vhi*(floor(bb/2^$j) - 2*floor(bb/2^($j+1)))
    alter vfb$j dc = $&lv
  end
  * ---- run to the end of the segment
  let tend = tnow + tset + tmw
  let ta = tend - tmw
  delete all
  stop when time > $&tend
  resume
  * ---- o0 rising crossings in the window: between points k and k+1 where o0p - o0n goes through
  * zero, the time at zero by inverse cubic interpolation through points k-1 .. k+2
  let np = length(time)
  let i0 = nprev - 2
  if i0 < 1
    let i0 = 1
  end
  let tw = time - ta
  let dv = v(o0p) - v(o0n)
  let va = dv[i0-1,np-4]
  let vb = dv[i0,np-3]
  let vc = dv[i0+1,np-2]
  let vd = dv[i0+2,np-1]
  let xa = tw[i0-1,np-4]
  let xb = tw[i0,np-3]
  let xc = tw[i0+1,np-2]
  let xd = tw[i0+2,np-1]
  let msk = (vb lt 0)*(vc ge 0)*(xb ge 0)*(xc le tmw)
  let qa = (va-vb)*(va-vc)*(va-vd)
  let qb = (vb-va)*(vb-vc)*(vb-vd)
  let qc = (vc-va)*(vc-vb)*(vc-vd)
  let qd = (vd-va)*(vd-vb)*(vd-vc)
  let qa = qa + (qa eq 0)
  let qb = qb + (qb eq 0)
  let qc = qc + (qc eq 0)
  let qd = qd + (qd eq 0)
  let tcr = -(xa*vb*vc*vd/qa + xb*va*vc*vd/qb + xc*va*vb*vd/qc + xd*va*vb*vc/qd)
  * least-squares slope of crossing time against crossing number
  let nv = length(msk)
  let cnt = floor(avg(msk)*(vector(nv) + 1) + 0.5)
  let nc = mean(msk)*nv
  let sx = mean(msk*cnt)*nv
  let sy = mean(msk*tcr)*nv
  let sxx = mean(msk*cnt*cnt)*nv
  let sxy = mean(msk*cnt*tcr)*nv
  let fgp = fg
  let fg = 0
  if nc > 2.5
    let fg = 1e-9*(nc*sxx - sx*sx)/(nc*sxy - sx*sy)
  else
    let nbad = nbad + 1
  end
  let fwin = fg
  if fg = 0
    let fg = fgp
  end
  echo "seg $&seg band $&bd fine $&fcv cycles $&nc f_ghz $&fwin"
  if seg < nb
    let f0[bd] = fwin
  else
    if seg < 2*nb
      let f1[bd] = fwin
    else
      let ffl[seg-2*nb] = fwin
      if fcv = 1024
        * the DCO's power over the window: both of its supplies, time-weighted means
        let xdt = xc - xb
        let wm = (xb ge 0)*(xc le tmw)*xdt
        let ih = vhd#branch
        let id = vd#branch
        let iha = mean(wm*(ih[i0,np-3] + ih[i0+1,np-2])/2)/mean(wm)
        let ida = mean(wm*(id[i0,np-3] + id[i0+1,np-2])/2)/mean(wm)
        let pdco = -(iha*v(vhd)[np-1] + ida*v(vdd)[np-1])*1e3
      end
    end
  end
  let tnow = tend
  let nprev = np
  let bprev = bd
  let fprev = fcv
  * ---- after part 1: the band for 2.875 GHz, the one with the most room on both sides
  if seg = 2*nb - 1
    let best = -1
    let b = 0
    while b < nb
      let room = 2.875 - f0[b]
      if f1[b] - 2.875 < room
        let room = f1[b] - 2.875
      end
      if room > best
        let best = room
        let bsel = b
      end
      let b = b + 1
    end
  end
  let seg = seg + 1
end
* ---- part 1: tuning curve, overlap, the chain of overlapping bands around the band used
let b = 0
while b < nb
  let x0 = f0[b]
  let x1 = f1[b]
  echo "curve $&b $&x0 $&x1"
  let b = b + 1
end
let overlap_min = 1
let b = 0
while b < nb - 1
  let rr = f1[b] - f0[b]
  if f1[b+1] - f0[b+1] > rr
    let rr = f1[b+1] - f0[b+1]
  end
  let ov = (f1[b] - f0[b+1])/rr
  if ov < overlap_min
    let overlap_min = ov
  end
  let b = b + 1
end
let blo = bsel
let go = 1
while go = 1
  let go = 0
  if blo > 0
    if f0[blo] < f1[blo-1]
      let blo = blo - 1
      let go = 1
    end
  end
end
let bhi = bsel
let go = 1
while go = 1
  let go = 0
  if bhi < nb - 1
    if f0[bhi+1] < f1[bhi]
      let bhi = bhi + 1
      let go = 1
    end
  end
end
let f_low_ghz = f0[blo]
let f_high_ghz = f1[blo]
let b = blo
while b < bhi + 1
  if f0[b] < f_low_ghz
    let f_low_ghz = f0[b]
  end
  if f1[b] > f_high_ghz
    let f_high_ghz = f1[b]
  end
  let b = b + 1
end
* ---- part 2: fine steps in the band used for 2.875 GHz (ffl[k] at fine fcl[k], see the plan)
let band_2875 = bsel
let bs2 = bsel
if bsel > nb - 2
  let bs2 = nb - 2
end
let band_step_mhz = (f0[bs2+1] - f0[bs2])*1e3
let f2047 = (ffl[0] + ffl[2])/2
let f2046 = (ffl[1] + ffl[3])/2
let fine_range_mhz = (f2047 - ffl[23])*1e3
let fine_step_avg_khz = fine_range_mhz/2047*1e3
* thermometer steps W_t (fine 128t -> 128(t+1)): t = 0..13 from the staircase (fine 128t at
* ffl[23-t]), t = 14 from 1792 to the settled 1920 of the carry triple; fitted by a line in t so that
* one window does not set the maximum; the fit's value at t = 14 stands for the largest step
let wv = vector(15)
let k = 0
while k < 14
  let wv[k] = ffl[22-k] - ffl[23-k]
  let k = k + 1
end
let wv[14] = ffl[7] - ffl[9]
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < 15
  let sx = sx + k
  let sy = sy + wv[k]
  let sxx = sxx + k*k
  let sxy = sxy + k*wv[k]
  let k = k + 1
end
let wsl = (15*sxy - sx*sy)/(15*sxx - sx*sx)
let wof = (sy - wsl*sx)/15
let wtop = wof + 14*wsl
let therm_step_mhz = sy/15*1e3
* binary node: per-unit weights of its halves, 1920 -> 1984 (n 128 -> 64) and 1984 -> 2046
* (n 64 -> 2); their ratio rr = (s+128)/(s+2) gives s, and the top unit (n 1 -> 0) over the node's
* mean unit is rho = (s+128)/(s+1)
let alow = (ffl[4] - ffl[5])/64
let ahigh = (f2046 - ffl[4])/62
let rr = ahigh/alow
let rho = 1
if rr > 1
  let s_units = (128 - 2*rr)/(rr - 1)
  let rho = (s_units + 128)/(s_units + 1)
end
let fine_step_model_khz = wtop/128*rho*1e6
* direct 1-LSB steps, each the middle window of an A-B-A triple against the mean of its A windows
let fine_step_top_khz = (ffl[2] - f2046)*1e6
let fine_step_carry_khz = (ffl[7] - (ffl[6] + ffl[8])/2)*1e6
let fine_step_max_khz = fine_step_model_khz
if fine_step_carry_khz > fine_step_max_khz
  let fine_step_max_khz = fine_step_carry_khz
end
if fine_step_top_khz > fine_step_max_khz
  let fine_step_max_khz = fine_step_top_khz
end
let fine_drift_khz = (ffl[3] - ffl[1])*1e6
let k = 0
while k < nf
  let x0 = fcl[k]
  let x1 = ffl[k]
  let x2 = (ffl[k] - ffl[23])*1e6
  echo "fine $&x0 $&x1 $&x2"
  let k = k + 1
end
let dco_mw = pdco
let failed_windows = nbad
* a window without enough cycles voids the run: the range and overlap figures are set to fail
if nbad > 0
  let f_low_ghz = 99
  let f_high_ghz = 0
  let overlap_min = -1
  let fine_step_max_khz = 1e6
end
print f_low_ghz f_high_ghz overlap_min fine_step_max_khz
print band_2875 band_step_mhz fine_range_mhz fine_step_avg_khz
print therm_step_mhz fine_step_model_khz fine_step_carry_khz fine_step_top_khz rho fine_drift_khz dco_mw failed_windows
.endc
.end
