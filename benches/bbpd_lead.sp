bbpd lead window: dtc_out's rising edge swept across a whole reference period, share of leads
* Review runs L3 and P5: the detector (circuits/bbpd.sp) takes ref_ck from the reference receiver
* (circuits/refbuf.sp, fed by the 50 ohm bench source) and dtc_out from a fixture standing for the
* DTC's output inverter, driven by a pulse high for 3 ns, as the divider's output is. ib comes from
* circuits/bias.sp. Loads as in the top netlist: ref_ck 20 fF, dtc_out 4 fF, bb 22 fF.
*
* The fixture's period is 100 ps shorter than the reference, so its rising edge moves 100 ps earlier
* against ref_ck every cycle (a DCO too fast, slipping): 100 steps take it once around a whole
* reference period. Ten reference cycles before the first step let the receiver's AC coupling settle.
* phase = t(ref_ck) - t(last dtc_out rising edge before it), both at vdd/2 at the pins, from 0 to 9.9
* ns; phases up to 5 ns are leads, which must give bb = 1. bb is read 1 ns after each ref_ck edge.
* Figures (name = number):
*   lead_share_pct  steps with bb = 1, in percent of the steps (50 expected)
*   sign_changes    changes of bb between adjacent steps (2 expected: near 0 and near 5 ns)
*   window_low_ns, window_high_ns   phases at the two changes (mean of the steps around each):
*                   the lead window runs from the first to the second
*   wrong_steps     steps whose bb disagrees with phase < 5 ns, the 100 ps either side of 0 and
*                   5 ns not counted
*   ref_high_ns     ref_ck's high time at vdd/2 (the window's far end is its falling edge)

.param tref = 10n
.param tslip = 100p
.param tdiv = {tref - tslip}
.param tsrc = 0.5n
.param kfirst = 10
.param nstep = 100
.csparam tref_cs = {tref}
.csparam tsrc_cs = {tsrc}
.csparam kfirst_cs = {kfirst}
.csparam nstep_cs = {nstep}
.csparam vsup = {vdd}

vh vddh 0 {vddh}
vdd vdd 0 {vdd}
vfix vfix 0 {vdd}

* reference: generator (0 to 0.8 V open circuit, 100 ps 10-90%, 50 ohm) and receiver
vsrc rs 0 pulse(0 0.8 {tsrc} 125p 125p 4.875n {tref})
rsrc rs ref_in 50
xref ref_ck ref_in vdd 0 refbuf
cwref ref_ck 0 20f

* dtc_out fixture: a pulse with 50 ps ramps, high 3 ns, through a 0.5u/1u inverter and the DTC's
* 3u/6u output inverter. Its first rising edge sits 0.2 ns before the reference edge of the first step.
vdiv src 0 pulse(0 {vdd} {tsrc + kfirst*tref - 0.2n} 50p 50p 3n {tdiv})
xf1n f1 src 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf1p f1 src vfix vfix sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf2n dtc_out f1 0 0 sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xf2p dtc_out f1 vfix vfix sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
cwdtc dtc_out 0 4f

* bias; the other outputs into one node at 0.9 V, standing for their blocks' ib pins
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

xpd bb ref_ck dtc_out ib_pd vddh vdd 0 bbpd
cwbb bb 0 22f

.control
option method=trap
* operating point: the last fallback as in bbpd_r5.sp (the bias at ss_hot)
optran 1 1 1 1n 3u 1u
let vh = vsup/2
let tend = tsrc_cs + (kfirst_cs + nstep_cs)*tref_cs + 1.5n
* 5 ps steps: the figures are phases of 100 ps steps, not picoseconds (a 10 ps step stopped with
* "timestep too small" at a reference ramp)
tran 1p $&tend 0 5p
let nbad = 0
let nlead = 0
let nchg = 0
let nwrong = 0
let wlow = -1
let whigh = -1
let bbprev = -1
let phprev = 0
echo "step phase_ns bb"
let k = 0
while k < nstep_cs
  let tw = tsrc_cs + (kfirst_cs + k)*tref_cs - 2n
  let tr = -1
  meas tran tr when v(ref_ck)=vh rise=1 td=$&tw
  if tr <= 0
    let nbad = nbad + 1
  end
  * the fixture's period is 9.9 ns: exactly one rising edge in the 9.9 ns before the reference edge
  let tdw = tr - tref_cs + 100p + 1p
  let td = -1
  meas tran td when v(dtc_out)=vh rise=1 td=$&tdw
  if td <= 0
    let nbad = nbad + 1
  end
  let ph = (tr - td)*1e9
  if ph < 0
    let nbad = nbad + 1
  end
  let ta = tr + 1n
  let b1 = -1
  meas tran b1 find v(bb) at=$&ta
  if b1 < -0.5
    let nbad = nbad + 1
  end
  let bit = 0
  if b1 > vh
    let bit = 1
  end
  let nlead = nlead + bit
  let want = -1
  if ph > 0.1
    if ph < 4.9
      let want = 1
    end
  end
  if ph > 5.1
    if ph < 9.8
      let want = 0
    end
  end
  if want >= 0
    if bit <> want
      let nwrong = nwrong + 1
    end
  end
  if k > 0
    if bit <> bbprev
      let nchg = nchg + 1
      let pu = phprev
      if ph < phprev
        let pu = phprev - 9.9
      end
      let mid = (ph + pu)/2
      if mid > 7.5
        let mid = mid - 9.9
      end
      if mid > 2.5
        let whigh = mid
      else
        let wlow = mid
      end
    end
  end
  echo "$&k $&ph $&bit"
  let bbprev = bit
  let phprev = ph
  let k = k + 1
end
let t1 = tsrc_cs + kfirst_cs*tref_cs - 2n
let trr = -1
let trf = -1
meas tran trr when v(ref_ck)=vh rise=1 td=$&t1
meas tran trf when v(ref_ck)=vh fall=1 td=$&t1
if trr <= 0
  let nbad = nbad + 1
end
if trf <= trr
  let nbad = nbad + 1
end
let refhi = (trf - trr)*1e9
echo "failed_meas = $&nbad"
if nbad = 0
  echo "ref_high_ns = $&refhi"
  let share = 100*nlead/nstep_cs
  echo "lead_share_pct = $&share"
  echo "sign_changes = $&nchg"
  echo "window_low_ns = $&wlow"
  echo "window_high_ns = $&whigh"
  echo "wrong_steps = $&nwrong"
else
  echo "edges missed: no figures printed"
end
.endc
.end
