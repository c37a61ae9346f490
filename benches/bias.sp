sprigclk bias bench: start-up from a supply ramp, output currents, power, compliance, swing tracking
* Instance x1 starts from supplies ramped from 0 over 1 us, each output into a load that stands for
* the block's ib input. Instance x2, on its own supplies, has every output forced to vpin for the
* compliance sweep 0.6 to 1.4 V. The supplies carry a dc value for that sweep and a ramp for the
* transient (whose operating point takes the ramp's value at 0, so both cells start from zero).
* Figures (name = number):
*   vbg_v          bandgap node vb inside x1 at the end (V)
*   i_<out>_ua     each output current of x1 into its load at the end (uA)
*   bias_mw        power of x1 from vddh and vdd, output currents included (mW)
*   swing_track    I_dco x R of a 2 kohm rppd: the voltage across the dco load's emitter rppd (V)
*   t_start_us     time after the end of the ramp until i_dco stays within 1% of its final value (us)
*   i_dco_peak_ua  largest i_dco during start-up (uA)
*   pin_<out>_v    pin voltage of x1's loads (V)
*   compl_<out>_pct  largest |I(vpin) - I(load)| / I(load) of x2 against x1, vpin 0.6 to 1.4 V (%)
*   compl_max_pct  the largest of those

* Load (bench fixture): a diode-connected npn13G2 with a 2 kohm rppd emitter degeneration to vss,
* as at each block's ib pin; Nx scales with the current (25 uA a unit); the pins sit at 0.7 to 1.02 V
* over the corners.
.subckt ib_load pin vss nx=1
xq pin pin e vss npn13G2 Nx={nx}
xre e vss vss rppd w=1u l=7.5u
.ends ib_load

* supplies of x1: ramps from 0 over 1 us
vh vddh 0 dc {vddh} pwl(0 0 1u {vddh})
vl vdd 0 dc {vdd} pwl(0 0 1u {vdd})
x1 o_dco o_div o_pd o_divbuf0 o_divbuf1 o_divbuf2 o_divbuf3 o_buf0 o_buf1 o_buf2 o_buf3 o_buf4 o_buf5 o_buf6 o_buf7 vddh vdd 0 bias
* ammeters and loads; the dco load is written out so its emitter node e_dco can be read
vm_dco o_dco l_dco dc 0
vm_div o_div l_div dc 0
vm_pd o_pd l_pd dc 0
vm_divbuf0 o_divbuf0 l_divbuf0 dc 0
vm_divbuf1 o_divbuf1 l_divbuf1 dc 0
vm_divbuf2 o_divbuf2 l_divbuf2 dc 0
vm_divbuf3 o_divbuf3 l_divbuf3 dc 0
vm_buf0 o_buf0 l_buf0 dc 0
vm_buf1 o_buf1 l_buf1 dc 0
vm_buf2 o_buf2 l_buf2 dc 0
vm_buf3 o_buf3 l_buf3 dc 0
vm_buf4 o_buf4 l_buf4 dc 0
vm_buf5 o_buf5 l_buf5 dc 0
vm_buf6 o_buf6 l_buf6 dc 0
vm_buf7 o_buf7 l_buf7 dc 0
xq_dco l_dco l_dco e_dco 0 npn13G2 Nx=4
xre_dco e_dco 0 0 rppd w=1u l=7.5u
xl_div l_div 0 ib_load nx=2
xl_pd l_pd 0 ib_load nx=2
xl_divbuf0 l_divbuf0 0 ib_load nx=1
xl_divbuf1 l_divbuf1 0 ib_load nx=1
xl_divbuf2 l_divbuf2 0 ib_load nx=1
xl_divbuf3 l_divbuf3 0 ib_load nx=1
xl_buf0 l_buf0 0 ib_load nx=1
xl_buf1 l_buf1 0 ib_load nx=1
xl_buf2 l_buf2 0 ib_load nx=1
xl_buf3 l_buf3 0 ib_load nx=1
xl_buf4 l_buf4 0 ib_load nx=1
xl_buf5 l_buf5 0 ib_load nx=1
xl_buf6 l_buf6 0 ib_load nx=1
xl_buf7 l_buf7 0 ib_load nx=1

* compliance copy x2: outputs forced to vpin through ammeters
vh2 vddh2 0 dc {vddh} pwl(0 0 1u {vddh})
vl2 vdd2 0 dc {vdd} pwl(0 0 1u {vdd})
x2 c_dco c_div c_pd c_divbuf0 c_divbuf1 c_divbuf2 c_divbuf3 c_buf0 c_buf1 c_buf2 c_buf3 c_buf4 c_buf5 c_buf6 c_buf7 vddh2 vdd2 0 bias
vc_dco c_dco pin dc 0
vc_div c_div pin dc 0
vc_pd c_pd pin dc 0
vc_divbuf0 c_divbuf0 pin dc 0
vc_divbuf1 c_divbuf1 pin dc 0
vc_divbuf2 c_divbuf2 pin dc 0
vc_divbuf3 c_divbuf3 pin dc 0
vc_buf0 c_buf0 pin dc 0
vc_buf1 c_buf1 pin dc 0
vc_buf2 c_buf2 pin dc 0
vc_buf3 c_buf3 pin dc 0
vc_buf4 c_buf4 pin dc 0
vc_buf5 c_buf5 pin dc 0
vc_buf6 c_buf6 pin dc 0
vc_buf7 c_buf7 pin dc 0
vpin pin 0 dc 1.0

.control
* trap, 2 ns steps (the core's loop is near 1 MHz)
option method=trap
tran 2n 5u 0 2n
let t_start_us = -1
let idco = i(vm_dco)
let ifin = idco[length(idco)-1]
let err_dco = abs(idco - ifin) / ifin
meas tran t_set when err_dco=0.01 cross=last
let t_start_us = (t_set - 1e-6) * 1e6
let i_dco_peak_ua = vecmax(idco) * 1e6
let last = length(time) - 1
let vbg_v = v(x1.vb)[last]
let i_dco_ua = i(vm_dco)[last] * 1e6
let i_div_ua = i(vm_div)[last] * 1e6
let i_pd_ua = i(vm_pd)[last] * 1e6
let i_divbuf0_ua = i(vm_divbuf0)[last] * 1e6
let i_divbuf1_ua = i(vm_divbuf1)[last] * 1e6
let i_divbuf2_ua = i(vm_divbuf2)[last] * 1e6
let i_divbuf3_ua = i(vm_divbuf3)[last] * 1e6
let i_buf0_ua = i(vm_buf0)[last] * 1e6
let i_buf1_ua = i(vm_buf1)[last] * 1e6
let i_buf2_ua = i(vm_buf2)[last] * 1e6
let i_buf3_ua = i(vm_buf3)[last] * 1e6
let i_buf4_ua = i(vm_buf4)[last] * 1e6
let i_buf5_ua = i(vm_buf5)[last] * 1e6
let i_buf6_ua = i(vm_buf6)[last] * 1e6
let i_buf7_ua = i(vm_buf7)[last] * 1e6
let pin_dco_v = v(o_dco)[last]
let pin_div_v = v(o_div)[last]
let pin_pd_v = v(o_pd)[last]
let pin_divbuf0_v = v(o_divbuf0)[last]
let pin_divbuf1_v = v(o_divbuf1)[last]
let pin_divbuf2_v = v(o_divbuf2)[last]
let pin_divbuf3_v = v(o_divbuf3)[last]
let pin_buf0_v = v(o_buf0)[last]
let pin_buf1_v = v(o_buf1)[last]
let pin_buf2_v = v(o_buf2)[last]
let pin_buf3_v = v(o_buf3)[last]
let pin_buf4_v = v(o_buf4)[last]
let pin_buf5_v = v(o_buf5)[last]
let pin_buf6_v = v(o_buf6)[last]
let pin_buf7_v = v(o_buf7)[last]
let bias_mw = -(v(vddh)[last] * i(vh)[last] + v(vdd)[last] * i(vl)[last]) * 1e3
let swing_track = v(e_dco)[last]
print vbg_v i_dco_ua i_div_ua i_pd_ua i_divbuf0_ua i_divbuf1_ua i_divbuf2_ua i_divbuf3_ua i_buf0_ua i_buf1_ua i_buf2_ua i_buf3_ua i_buf4_ua i_buf5_ua i_buf6_ua i_buf7_ua
print bias_mw swing_track t_start_us i_dco_peak_ua
print pin_dco_v pin_div_v pin_pd_v pin_divbuf0_v pin_divbuf1_v pin_divbuf2_v pin_divbuf3_v pin_buf0_v pin_buf1_v pin_buf2_v pin_buf3_v pin_buf4_v pin_buf5_v pin_buf6_v pin_buf7_v
* a dc after a tran keeps transient state in the npn13G2 devices unless the circuit is reset
reset
dc vpin 0.6 1.4 0.1
let compl_max_pct = 0
let compl_dco_pct = 100 * vecmax(abs(i(vc_dco) * 1e6 - tran1.i_dco_ua)) / tran1.i_dco_ua
if compl_dco_pct > compl_max_pct
  let compl_max_pct = compl_dco_pct
end
let compl_div_pct = 100 * vecmax(abs(i(vc_div) * 1e6 - tran1.i_div_ua)) / tran1.i_div_ua
if compl_div_pct > compl_max_pct
  let compl_max_pct = compl_div_pct
end
let compl_pd_pct = 100 * vecmax(abs(i(vc_pd) * 1e6 - tran1.i_pd_ua)) / tran1.i_pd_ua
if compl_pd_pct > compl_max_pct
  let compl_max_pct = compl_pd_pct
end
let compl_divbuf0_pct = 100 * vecmax(abs(i(vc_divbuf0) * 1e6 - tran1.i_divbuf0_ua)) / tran1.i_divbuf0_ua
if compl_divbuf0_pct > compl_max_pct
  let compl_max_pct = compl_divbuf0_pct
end
let compl_divbuf1_pct = 100 * vecmax(abs(i(vc_divbuf1) * 1e6 - tran1.i_divbuf1_ua)) / tran1.i_divbuf1_ua
if compl_divbuf1_pct > compl_max_pct
  let compl_max_pct = compl_divbuf1_pct
end
let compl_divbuf2_pct = 100 * vecmax(abs(i(vc_divbuf2) * 1e6 - tran1.i_divbuf2_ua)) / tran1.i_divbuf2_ua
if compl_divbuf2_pct > compl_max_pct
  let compl_max_pct = compl_divbuf2_pct
end
let compl_divbuf3_pct = 100 * vecmax(abs(i(vc_divbuf3) * 1e6 - tran1.i_divbuf3_ua)) / tran1.i_divbuf3_ua
if compl_divbuf3_pct > compl_max_pct
  let compl_max_pct = compl_divbuf3_pct
end
let compl_buf0_pct = 100 * vecmax(abs(i(vc_buf0) * 1e6 - tran1.i_buf0_ua)) / tran1.i_buf0_ua
if compl_buf0_pct > compl_max_pct
  let compl_max_pct = compl_buf0_pct
end
let compl_buf1_pct = 100 * vecmax(abs(i(vc_buf1) * 1e6 - tran1.i_buf1_ua)) / tran1.i_buf1_ua
if compl_buf1_pct > compl_max_pct
  let compl_max_pct = compl_buf1_pct
end
let compl_buf2_pct = 100 * vecmax(abs(i(vc_buf2) * 1e6 - tran1.i_buf2_ua)) / tran1.i_buf2_ua
if compl_buf2_pct > compl_max_pct
  let compl_max_pct = compl_buf2_pct
end
let compl_buf3_pct = 100 * vecmax(abs(i(vc_buf3) * 1e6 - tran1.i_buf3_ua)) / tran1.i_buf3_ua
if compl_buf3_pct > compl_max_pct
  let compl_max_pct = compl_buf3_pct
end
let compl_buf4_pct = 100 * vecmax(abs(i(vc_buf4) * 1e6 - tran1.i_buf4_ua)) / tran1.i_buf4_ua
if compl_buf4_pct > compl_max_pct
  let compl_max_pct = compl_buf4_pct
end
let compl_buf5_pct = 100 * vecmax(abs(i(vc_buf5) * 1e6 - tran1.i_buf5_ua)) / tran1.i_buf5_ua
if compl_buf5_pct > compl_max_pct
  let compl_max_pct = compl_buf5_pct
end
let compl_buf6_pct = 100 * vecmax(abs(i(vc_buf6) * 1e6 - tran1.i_buf6_ua)) / tran1.i_buf6_ua
if compl_buf6_pct > compl_max_pct
  let compl_max_pct = compl_buf6_pct
end
let compl_buf7_pct = 100 * vecmax(abs(i(vc_buf7) * 1e6 - tran1.i_buf7_ua)) / tran1.i_buf7_ua
if compl_buf7_pct > compl_max_pct
  let compl_max_pct = compl_buf7_pct
end
print compl_dco_pct compl_div_pct compl_pd_pct compl_divbuf0_pct compl_divbuf1_pct compl_divbuf2_pct compl_divbuf3_pct compl_buf0_pct compl_buf1_pct compl_buf2_pct compl_buf3_pct compl_buf4_pct compl_buf5_pct compl_buf6_pct compl_buf7_pct
print compl_max_pct
.endc
.end
