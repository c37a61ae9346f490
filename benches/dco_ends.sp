dco_ends bench: DCO band span and the overlap of adjacent bands at both ends and at the middle carry
* dco_tune's rig, settle times, windows and crossings (doc/benches.md) on six bands: 0, 1, 31, 32, 62
* and 63 at fine 0 (up), then at fine 2047 (down).
.include $ROOT/benches/lane_rc.sp
.include $ROOT/benches/divck_load.sp
.include $ROOT/benches/dco_rig.sp
.options method=trap

.control
set noaskquit
optran 1 1 1 1n 3u 1u
save o0p o0n vdd
compose bands values 0 1 31 32 62 63
let nb = 6
let f0 = vector(6)*0
let f1 = vector(6)*0
let fg = 2
let bprev = 0
let nbad = 0

* start-up at band 0, fine 0
let tnow = 2.5e-9
stop when time > $&tnow
tran 7p 2u 0 7p
let vhi = v(vdd)[length(v(vdd))-1]
let nprev = length(time)
let seg = 0
while seg < 2*nb
  if seg < nb
    let k = seg
    let fcv = 0
  else
    let k = 2*nb - 1 - seg
    let fcv = 2047
  end
  let bd = bands[k]

  * settle and window
  let ub = 0
  foreach j 0 1 2 3 4 5
    let ub = ub + 2^$j*abs((floor(bd/2^$j) - 2*floor(bd/2^($j+1))) - (floor(bprev/2^$j) - 2*floor(bprev/2^($j+1))))
  end
  let tset = 0.8e-9 + 0.4e-9*ln(1 + ub)/ln(2)
  * down at fine 2047 a band runs above its own fine-0 reading, which can lie far below the last band's
  let fw = fg
  if seg > nb
    if f0[k] < fw
      let fw = f0[k]
    end
  end
  let tmw = 3.15e-9/fw
  if tmw < 0.8e-9
    let tmw = 0.8e-9
  end
  if seg = 0
    let tset = 1.5e-9
    let tmw = 2.5e-9
  end
  if seg = nb
    let tset = 8e-9
  end

  * code lines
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
  if seg < nb
    let f0[k] = fwin
  else
    let f1[k] = fwin
  end
  let tnow = tend
  let nprev = np
  let bprev = bd
  let seg = seg + 1
end

let k = 0
while k < nb
  let bd = bands[k]
  let x0 = f0[k]
  let x1 = f1[k]
  echo "curve $&bd $&x0 $&x1"
  let k = k + 1
end

* overlap of the pairs 0-1, 31-32 and 62-63 over the larger fine range, as dco_tune takes it
let ov = vector(3)
foreach m 0 1 2
  let ka = 2*$m
  let rr = f1[ka] - f0[ka]
  if f1[ka+1] - f0[ka+1] > rr
    let rr = f1[ka+1] - f0[ka+1]
  end
  let ov[$m] = (f1[ka] - f0[ka+1])/rr
end
let overlap_low = ov[0]
let overlap_mid = ov[1]
let overlap_high = ov[2]
let overlap_min = vecmin(ov)
let f_low_ghz = f0[0]
let f_high_ghz = f1[5]
let range_low_mhz = (f1[0] - f0[0])*1e3
let range_high_mhz = (f1[5] - f0[5])*1e3
let failed_windows = nbad
* a short window voids the run
if nbad > 0
  let f_low_ghz = 99
  let f_high_ghz = 0
  let overlap_min = -1
end
print f_low_ghz f_high_ghz overlap_min overlap_low overlap_mid overlap_high
print range_low_mhz range_high_mhz failed_windows
.endc
.end
