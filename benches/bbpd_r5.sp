bbpd R5 bench: detector driven by the reference receiver and the DTC, dtc_out swept -20 to +20 ps
* Review run R5: the detector (circuits/bbpd.sp) takes ref_ck from the reference receiver
* (circuits/refbuf.sp, fed by the 50 ohm bench source) and dtc_out from the DTC (circuits/dtc.sp,
* code 0), whose input is driven by a fixture standing for the divider's CMOS output stage. ib comes
* from circuits/bias.sp. Loads as in the top netlist: ref_ck 20 fF (logic clock root and route),
* dtc_out 4 fF of route, bb 20 fF of route and 2 fF of the logic's D pin, div_out 4 fF.
*
* The fixture's pulse has a period 1 ps shorter than the reference, so its edge moves 1 ps earlier
* against ref_ck every cycle. A first run of 13 cycles measures the lead at the pins with no shift;
* dcal then delays the whole pulse so that the lead of step 0 is -20 ps, and the second run sweeps
* steps 0 to 40 (-20 to +20 ps). Two DTC edges before step 0 warm the DTC up; ten reference cycles
* before that let the receiver's AC coupling settle.
* Lead = t(ref_ck) - t(dtc_out), both rising through vdd/2 at the detector's pins (> 0: dtc_out
* first, which must give bb = 1). bb is read 1 ns after each ref_ck rising edge, and its extremes
* from 1 ns after that edge to 0.2 ns before the next (the logic samples bb 5 ns after the edge).
* Figures (name = number):
*   sign_changes   times bb changes between adjacent steps (1 expected)
*   zero_ps        lead at the change: the mean of the two leads around it (within 5 ps of 0)
*   wrong_steps    steps whose bb disagrees with the sign of the lead; the steps between zero and
*                  the offset count, so this is 0 only for an offset under 0.5 ps
*   wrong_beyond_5ps  wrong steps with |lead| over 5 ps (0 expected)
*   unheld_steps   steps where bb crosses vdd/2 between 1 ns after the edge and the next edge
*   bb_delay_ps    ref_ck rising (vdd/2) to bb crossing vdd/2, at the step where bb changes
*   lead_err_ps    largest |lead - (step - 20 ps)| over the sweep (how well the placement held)
*   lead_first_ps, lead_last_ps   leads of steps 0 and 40
*   power_mw       the detector's vddh and vdd power over the sweep (ib, 50 uA, is the bias's)

.param tref = 10n
* fixture period: 1 ps shorter than the reference
.param tdiv = {tref - 1p}
* first reference ramp at 0.5 ns; DTC warm-up edges at cycles 10 and 11; step k at cycle 12 + k
.param tsrc = 0.5n
.param kfirst = 12
.param nstep = 41
.param dcal = 0
.csparam tref_cs = {tref}
.csparam tsrc_cs = {tsrc}
.csparam kfirst_cs = {kfirst}
.csparam nstep_cs = {nstep}
.csparam vsup = {vdd}
.csparam vsuph = {vddh}

* detector supplies apart, so that power_mw is its own
vhpd vddh_pd 0 {vddh}
vdpd vdd_pd 0 {vdd}
vh vddh 0 {vddh}
vdd vdd 0 {vdd}
vfix vfix 0 {vdd}

* ---- reference: generator (0 to 0.8 V open circuit, 100 ps 10-90%, 50 ohm) and receiver ----
vsrc rs 0 pulse(0 0.8 {tsrc} 125p 125p 4.875n {tref})
rsrc rs ref_in 50
xref ref_ck ref_in vdd 0 refbuf
cwref ref_ck 0 20f

* ---- divider output stand-in: a 0.5u/1u then a 1u/2u inverter (div.sp's output inverter), fed by
* a pulse with 50 ps ramps, high 3 ns (div_out is high 3.9 to 5.0 ns at N = 28 to 30). Its first
* edge comes at cycle 10 (warm-up), about 0.6 ns before the reference edge: the DTC's delay at code 0.
vdiv src 0 pulse(0 {vdd} {tsrc + 10*tref - 10*1p - 0.6n + dcal} 50p 50p 3n {tdiv})
xf1n f1 src 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf1p f1 src vfix vfix sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf2n div_out f1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf2p div_out f1 vfix vfix sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwdiv div_out 0 4f
* DTC at code 0 (the code lines are bench constants here)
xdtc dtc_out div_out 0 0 0 0 0 0 0 0 vdd 0 dtc
cwdtc dtc_out 0 4f

* ---- bias; the other outputs into one node at 0.9 V, standing for their blocks' ib pins ----
xbias u_dco u_div ib_pd u_db0 u_db1 u_db2 u_db3 u_b0 u_b1 u_b2 u_b3 u_b4 u_b5 u_b6 u_b7 vddh vdd 0 bias
vterm uterm 0 0.9
rt_dco u_dco uterm 1
rt_div u_div uterm 1
rt_db0 u_db0 uterm 1
rt_db1 u_db1 uterm 1
rt_db2 u_db2 uterm 1
rt_db3 u_db3 uterm 1
rt_b0 u_b0 uterm 1
rt_b1 u_b1 uterm 1
rt_b2 u_b2 uterm 1
rt_b3 u_b3 uterm 1
rt_b4 u_b4 uterm 1
rt_b5 u_b5 uterm 1
rt_b6 u_b6 uterm 1
rt_b7 u_b7 uterm 1
cwib ib_pd 0 40f

* ---- detector under test ----
xpd bb ref_ck dtc_out ib_pd vddh_pd vdd_pd 0 bbpd
cwbb bb 0 22f

.control
option method=trap
* operating point: at ss_hot the kit's rppd and npn13G2 together need gmin stepping even in a
* single degenerated diode, and with all four cells gmin and source stepping both fail (the
* solution goes to NaN). The last fallback, a transient from supplies ramped over 1 us, then run
* to 3 us with 1 ns steps, finds it: the bias's start-up needs about 0.6 us after the ramp at
* ss_hot (benches/bias.sp); a shorter run leaves the bias in its zero state.
optran 1 1 1 1n 3u 1u
let vh = vsup/2
* ---- run 1: lead of step 0 with no shift ----
let tend1 = tsrc_cs + (kfirst_cs + 1)*tref_cs
tran 1p $&tend1 0 2.5p
let tw = tsrc_cs + kfirst_cs*tref_cs - 2n
let l0 = -1
meas tran l0 trig v(dtc_out) val=vh rise=1 td=$&tw targ v(ref_ck) val=vh rise=1 td=$&tw
* lead(dcal) = lead(0) - dcal; step 0 wants -20 ps
let dc = l0 + 20p
echo "calibration: lead of step 0 unshifted = $&l0 s, dcal = $&dc s"
alterparam dcal = $&dc
reset
* ---- run 2: the sweep ----
let tend = tsrc_cs + (kfirst_cs + nstep_cs)*tref_cs + 0.5n
tran 1p $&tend 0 2.5p
let nbad = 0
let nchg = 0
let nwrong = 0
let nwout = 0
let nunheld = 0
let zero = 0
let bbdel = 0
let lerr = 0
let lfirst = 0
let llast = 0
let bbprev = -1
let lprev = 0
echo "step lead_ps bb"
let k = 0
while k < nstep_cs
  let tw = tsrc_cs + (kfirst_cs + k)*tref_cs - 2n
  * a failed meas keeps its old value: clear each one first, check after
  let ld = 1
  meas tran ld trig v(dtc_out) val=vh rise=1 td=$&tw targ v(ref_ck) val=vh rise=1 td=$&tw
  let tr = -1
  meas tran tr when v(ref_ck)=vh rise=1 td=$&tw
  if ld = 1
    let nbad = nbad + 1
  end
  if tr <= 0
    let nbad = nbad + 1
  end
  let ta = tr + 1n
  let tb = tr + tref_cs - 0.2n
  let b1 = -1
  meas tran b1 find v(bb) at=$&ta
  let bmin = -1
  meas tran bmin min v(bb) from=$&ta to=$&tb
  let bmax = -1
  meas tran bmax max v(bb) from=$&ta to=$&tb
  if b1 < -0.5
    let nbad = nbad + 1
  end
  let bit = 0
  if b1 > vh
    let bit = 1
  end
  if bmax > vh
    if bmin < vh
      let nunheld = nunheld + 1
    end
  end
  let lps = ld*1e12
  let wrong = 0
  if lps > 0
    if bit = 0
      let wrong = 1
    end
  end
  if lps < 0
    if bit = 1
      let wrong = 1
    end
  end
  let nwrong = nwrong + wrong
  if lps > 5
    let nwout = nwout + wrong
  end
  if lps < -5
    let nwout = nwout + wrong
  end
  if k > 0
    if bit <> bbprev
      let nchg = nchg + 1
      let zero = (lps + lprev)/2
      let tbb = -1
      meas tran tbb when v(bb)=vh cross=1 td=$&tr
      let bbdel = (tbb - tr)*1e12
    end
  end
  let e = lps - (k - 20)
  if e < 0
    let e = -e
  end
  if e > lerr
    let lerr = e
  end
  if k = 0
    let lfirst = lps
  end
  let llast = lps
  echo "$&k $&lps $&bit"
  let bbprev = bit
  let lprev = lps
  let k = k + 1
end
let t1 = tsrc_cs + kfirst_cs*tref_cs
let t2 = tsrc_cs + (kfirst_cs + nstep_cs)*tref_cs
meas tran ihpd avg i(vhpd) from=$&t1 to=$&t2
meas tran idpd avg i(vdpd) from=$&t1 to=$&t2
let power_mw = -(ihpd*vsuph + idpd*vsup)*1e3
echo "failed_meas = $&nbad"
if nbad = 0
  echo "sign_changes = $&nchg"
  if nchg = 1
    echo "zero_ps = $&zero"
    echo "bb_delay_ps = $&bbdel"
  else
    echo "no single change: zero_ps not printed"
  end
  echo "wrong_steps = $&nwrong"
  echo "wrong_beyond_5ps = $&nwout"
  echo "unheld_steps = $&nunheld"
  echo "lead_err_ps = $&lerr"
  echo "lead_first_ps = $&lfirst"
  echo "lead_last_ps = $&llast"
  echo "power_mw = $&power_mw"
else
  echo "edges missed: no figures printed"
end
.endc
.end
