refbuf bench: reference receiver from the 50 ohm source, loaded by the logic's clock root and the detector
* The bench source stands for the reference generator: a 100 MHz square wave, 0 to 0.8 V open
* circuit, 100 ps 10-90% edges (125 ps ramps), behind 50 ohm. ref_ck drives 20 fF (the logic's
* clock pins and about 100 um of route) and the detector itself (circuits/bbpd.sp, biased by
* circuits/bias.sp), as in the top netlist.
* The receiver's AC coupling starts from rest; figures are taken at edge 20 (the ramp at 200.5 ns),
* and settle_ps compares the delay at edge 20 with edge 10.
* Figures (name = number):
*   delay_ps    ref_in rising through half its swing at the pin -> ref_ck rising through vdd/2
*   rise_ps     ref_ck 20-80% rise time
*   fall_ps     ref_ck 80-20% fall time
*   duty        ref_ck high time / period at vdd/2
*   settle_ps   delay at edge 20 minus delay at edge 10
*   power_mw    the receiver's vdd power over edges 18 to 20
*   vpin_v      peak of ref_in at the pin (the 50 ohm termination's share of 0.8 V)

.param tref = 10n
.csparam tref_cs = {tref}
.csparam vsup = {vdd}

* the receiver's supply apart, so that power_mw is its own
vrb vdd_rb 0 {vdd}
vdd vdd 0 {vdd}
vh vddh 0 {vddh}

* reference generator: first rising ramp at 0.5 ns
vsrc rs 0 pulse(0 0.8 0.5n 125p 125p 4.875n {tref})
rsrc rs ref_in 50

xdut ref_ck ref_in vdd_rb 0 refbuf
* logic clock root and route
cwck ref_ck 0 20f
* the detector on ref_ck, with its bias and a second input held low
xbias u_dco u_div ib_pd u_db0 u_db1 u_db2 u_db3 u_b0 u_b1 u_b2 u_b3 u_b4 u_b5 u_b6 u_b7 vddh vdd 0 bias
* the other bias outputs into one node at 0.9 V, standing for their blocks' ib pins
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
vdlow dlow 0 0
xpd bb ref_ck dlow ib_pd vddh vdd 0 bbpd
cbb bb 0 22f

.control
option method=trap
option reltol=1e-4
* operating point fallback, as in bbpd_r5.sp: if gmin and source stepping fail, a transient from
* supplies ramped over 1 us and run to 3 us (the bias's start-up needs about 0.6 us at ss_hot)
optran 1 1 1 1n 3u 1u
* 5 ps steps at most: 25 per 125 ps input ramp (2.5 ps moves the figures by under 0.1 ps)
tran 1p 212n 0 5p
let vh = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let nbad = 0
meas tran vpin max v(ref_in) from=190n to=200n
let vin50 = vpin/2
* edge 10 and edge 20 (ramps start at 0.5 ns + k x tref)
let t10 = 0.5n + 10*tref_cs - 1n
let t20 = 0.5n + 20*tref_cs - 1n
* a failed meas keeps its old value: clear each one first, check after
let d10 = -1
meas tran d10 trig v(ref_in) val=vin50 rise=1 td=$&t10 targ v(ref_ck) val=vh rise=1 td=$&t10
let d20 = -1
meas tran d20 trig v(ref_in) val=vin50 rise=1 td=$&t20 targ v(ref_ck) val=vh rise=1 td=$&t20
let tr = -1
meas tran tr trig v(ref_ck) val=v20 rise=1 td=$&t20 targ v(ref_ck) val=v80 rise=1 td=$&t20
let tf = -1
meas tran tf trig v(ref_ck) val=v80 fall=1 td=$&t20 targ v(ref_ck) val=v20 fall=1 td=$&t20
let th = -1
meas tran th trig v(ref_ck) val=vh rise=1 td=$&t20 targ v(ref_ck) val=vh fall=1 td=$&t20
let tp = -1
meas tran tp trig v(ref_ck) val=vh rise=1 td=$&t20 targ v(ref_ck) val=vh rise=2 td=$&t20
if d10 <= 0
  let nbad = nbad + 1
end
if d20 <= 0
  let nbad = nbad + 1
end
if tr <= 0
  let nbad = nbad + 1
end
if tf <= 0
  let nbad = nbad + 1
end
if th <= 0
  let nbad = nbad + 1
end
if tp <= 0
  let nbad = nbad + 1
end
let tpa = 0.5n + 18*tref_cs
let tpb = 0.5n + 20*tref_cs
meas tran irb avg i(vrb) from=$&tpa to=$&tpb
let delay_ps = d20*1e12
let rise_ps = tr*1e12
let fall_ps = tf*1e12
let duty = th/tp
let settle_ps = (d20 - d10)*1e12
let power_mw = -irb*vsup*1e3
let vpin_v = vpin
echo "failed_meas = $&nbad"
if nbad = 0
  echo "delay_ps = $&delay_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "duty = $&duty"
  echo "settle_ps = $&settle_ps"
  echo "power_mw = $&power_mw"
  echo "vpin_v = $&vpin_v"
else
  echo "edges missed: no figures printed"
end
.endc
.end
