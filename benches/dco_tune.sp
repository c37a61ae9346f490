dco_tune bench: DCO tuning curves and band overlap, with every load the ring sees
* method and settle times: doc/benches.md
.include $ROOT/benches/lane_rc.sp
.include $ROOT/benches/divck_load.sp
.include $ROOT/benches/dco_rig.sp
.options method=trap

.control
set noaskquit
* if gmin and source stepping fail, the operating point comes from supplies ramped over 1 us, as
* the bias bench starts
optran 1 1 1 1n 3u 1u
save o0p o0n vdd vhd i(vhd) i(vdv)
let nb = 64
let f0 = vector(64)*0
let f1 = vector(64)*0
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
  * bands up at fine 0, down at 2047
  if seg < nb
    let bd = seg
    let fcv = 0
  else
    let bd = 2*nb - 1 - seg
    let fcv = 2047
  end
  * settle and window
  let ub = 0
  foreach j 0 1 2 3 4 5
    let ub = ub + 2^$j*abs((floor(bd/2^$j) - 2*floor(bd/2^($j+1))) - (floor(bprev/2^$j) - 2*floor(bprev/2^($j+1))))
  end
  let tset = 0.8e-9 + 0.4e-9*ln(1 + ub)/ln(2)
  let tmw = 3.15e-9/fg
  if tmw < 0.8e-9
    let tmw = 0.8e-9
  end
  * 1.5 ns window held under three crossings at ss_hot
  if seg = 0
    let tset = 1.5e-9
    let tmw = 2.5e-9
  end
  if seg = nb
    let tset = 8e-9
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
  if seg < nb
    let f0[bd] = fwin
  else
    let f1[bd] = fwin
  end
  let tnow = tend
  let nprev = np
  let bprev = bd
  let seg = seg + 1
end
* band with the most room at 2.875 GHz
let best = -1
let bsel = 0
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
* curves, overlap, chain of bands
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
let band_2875 = bsel
let bs2 = bsel
if bsel > nb - 2
  let bs2 = nb - 2
end
let band_step_mhz = (f0[bs2+1] - f0[bs2])*1e3
let fine_range_mhz = (f1[bsel] - f0[bsel])*1e3
let failed_windows = nbad
* short window voids the run
if nbad > 0
  let f_low_ghz = 99
  let f_high_ghz = 0
  let overlap_min = -1
end
print f_low_ghz f_high_ghz overlap_min
print band_2875 band_step_mhz fine_range_mhz failed_windows
* vdd pushing at that band: fresh runs from the operating point at vdd and vdd + 50 mV, so the
* code drivers' filtered rail has settled in both. Each run is a new plot, so what they need is
* carried in variables.
set vdd_s = "$&vhi"
set band_s = "$&bsel"
let vhdv = v(vhd)[0]
set vddh_s = "$&vhdv"
foreach fp 0 1024 2047
  foreach j 0 1 2 3 4 5
    let lv = $vdd_s*(floor($band_s/2^$j) - 2*floor($band_s/2^($j+1)))
    alter vcb$j dc = $&lv
  end
  let tt = floor($fp/128)
  let bb = $fp - 128*tt
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let lv = $vdd_s*(tt gt $i)
    alter vft$i dc = $&lv
  end
  foreach j 0 1 2 3 4 5 6
    let lv = $vdd_s*(floor(bb/2^$j) - 2*floor(bb/2^($j+1)))
    alter vfb$j dc = $&lv
  end
  foreach dvp 0 50
    let vdn = $vdd_s + $dvp/1000
    alter vdv dc = $&vdn
    tran 7p 12n 0 7p
    meas tran tpa when v(o0p)=v(o0n) rise=8
    meas tran tpb when v(o0p)=v(o0n) rise=24
    let fpv = 16/(tpb - tpa)
    set f_$dvp = "$&fpv"
    if $fp = 1024
      if $dvp = 0
        meas tran ihd avg i(vhd) from=4n to=12n
        meas tran ivd avg i(vdv) from=4n to=12n
        let pw = -1e3*(ihd*$vddh_s + ivd*$vdd_s)
        set power_s = "$&pw"
      end
    end
  end
  let pu = ($f_50 - $f_0)/0.05/1e6
  set push_$fp = "$&pu"
  alter vdv dc = $vdd_s
end
echo "pushing_fine0_mhz_v = $push_0"
echo "pushing_fine1024_mhz_v = $push_1024"
echo "pushing_fine2047_mhz_v = $push_2047"
echo "dco_power_mw = $power_s"
.endc
.end
