dco_fine bench: the DCO's fine steps in the band used for 2.875 GHz, with every load the ring sees
* method and settle times: doc/benches.md
.include $ROOT/benches/lane_rc.sp
.include $ROOT/benches/divck_load.sp
.include $ROOT/benches/dco_rig.sp
.options method=trap

.control
set noaskquit
save o0p o0n vdd vhd vhd#branch vdv#branch
* segments: search 0..5, candidate bands 6..13, fine codes 14..37
let ns = 6
let nc4 = 8
let nf = 24
let fcd = vector(4)*0
let fc0 = vector(4)*0
let fc1 = vector(4)*0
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
* thermometer staircase
while k < 24
  let fcl[k] = 128*(23 - k)
  let fst[k] = 4
  let fwn[k] = 2.5
  let k = k + 1
end
let bl = 0
let cmin = 0
let bsel = 0
let fg = 2
let bprev = 0
let pdco = 0
let nbad = 0
* start-up at band 0, fine 0
let tnow = 2.5e-9
stop when time > $&tnow
tran 7p 2u 0 7p
let vhi = v(vdd)[length(v(vdd))-1]
let nprev = length(time)
let seg = 0
while seg < ns + nc4 + nf
  * codes and settle
  if seg < ns
    let bd = bl + 2^(5 - seg)
    let fcv = 1024
  else
    if seg < ns + nc4
      let kc = seg - ns
      if kc < 4
        let bd = cmin + kc
        let fcv = 0
      else
        let bd = cmin + 7 - kc
        let fcv = 2047
      end
    else
      let bd = bsel
      let fcv = fcl[seg-ns-nc4]
    end
  end
  let ub = 0
  foreach j 0 1 2 3 4 5
    let ub = ub + 2^$j*abs((floor(bd/2^$j) - 2*floor(bd/2^($j+1))) - (floor(bprev/2^$j) - 2*floor(bprev/2^($j+1))))
  end
  let tset = 0.8e-9 + 0.4e-9*ln(1 + ub)/ln(2)
  let tmw = 3.15e-9/fg
  if tmw < 0.8e-9
    let tmw = 0.8e-9
  end
  * search windows fixed, the frequency jumps
  if seg < ns
    let tmw = 2.5e-9
  end
  * kicked ring builds up first
  if seg = 0
    let tset = 1.5e-9
  end
  if seg = ns
    let tset = 8e-9
  end
  if seg = ns + 4
    let tset = 8e-9
  end
  if seg > ns + nc4 - 1
    let tset = 1e-9*fst[seg-ns-nc4]
    let tmw = 1e-9*fwn[seg-ns-nc4]
  end
  * set the code lines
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
  * run to the end of the segment
  let tend = tnow + tset + tmw
  let ta = tend - tmw
  delete all
  stop when time > $&tend
  resume
  * o0 rising crossings, inverse cubic through four points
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
  * least-squares slope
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
  if seg < ns
    * keep the bit below 2.875 GHz
    if fwin < 2.875
      let bl = bd
    end
  else
    if seg < ns + nc4
      let fcd[bd-cmin] = bd
      if fcv = 0
        let fc0[bd-cmin] = fwin
      else
        let fc1[bd-cmin] = fwin
      end
    else
      let ffl[seg-ns-nc4] = fwin
      if fcv = 1024
        * dco power, both supplies
        let xdt = xc - xb
        let wm = (xb ge 0)*(xc le tmw)*xdt
        let ih = vhd#branch
        let id = vdv#branch
        let iha = mean(wm*(ih[i0,np-3] + ih[i0+1,np-2])/2)/mean(wm)
        let ida = mean(wm*(id[i0,np-3] + id[i0+1,np-2])/2)/mean(wm)
        let pdco = -(iha*v(vhd)[np-1] + ida*v(vdd)[np-1])*1e3
      end
    end
  end
  let tnow = tend
  let nprev = np
  let bprev = bd
  * candidate bands bl-1 .. bl+2
  if seg = ns - 1
    let cmin = bl - 1
    if cmin < 0
      let cmin = 0
    end
    if cmin > 60
      let cmin = 60
    end
  end
  * band with the most room
  if seg = ns + nc4 - 1
    let best = -1
    let k = 0
    while k < 4
      let room = 2.875 - fc0[k]
      if fc1[k] - 2.875 < room
        let room = fc1[k] - 2.875
      end
      if room > best
        let best = room
        let bsel = cmin + k
      end
      let k = k + 1
    end
  end
  let seg = seg + 1
end
let k = 0
while k < 4
  let x0 = fcd[k]
  let x1 = fc0[k]
  let x2 = fc1[k]
  echo "curve $&x0 $&x1 $&x2"
  let k = k + 1
end
* fine steps
let band_2875 = bsel
let f2047 = (ffl[0] + ffl[2])/2
let f2046 = (ffl[1] + ffl[3])/2
let fine_range_mhz = (f2047 - ffl[23])*1e3
let fine_step_avg_khz = fine_range_mhz/2047*1e3
* thermometer steps, line fit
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
* binary node halves, top unit ratio
let alow = (ffl[4] - ffl[5])/64
let ahigh = (f2046 - ffl[4])/62
let rr = ahigh/alow
let rho = 1
if rr > 1
  let s_units = (128 - 2*rr)/(rr - 1)
  let rho = (s_units + 128)/(s_units + 1)
end
let fine_step_model_khz = wtop/128*rho*1e6
* direct 1-lsb steps, a-b-a triples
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
* short window voids the run
if nbad > 0
  let fine_step_max_khz = 1e6
end
print fine_step_max_khz band_2875 fine_range_mhz fine_step_avg_khz
print therm_step_mhz fine_step_model_khz fine_step_carry_khz fine_step_top_khz rho fine_drift_khz dco_mw failed_windows
.endc
.end
