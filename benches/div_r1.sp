div_r1: divider review run R1, ck8 pulses per div_out period and the ratio at p = 0, 12, 13, 14, input clock fck
* Prints, for each p in turn: ck8_per_div_p<p> (ck8 rising edges per div_out period, mean of three
* periods; expected 2, 3, 3, 3) and n_p<p> (div_out period x f_in, mean of three periods; expected
* 16, 28, 29, 30). Also td_p<p>: the div_out rising edge after the last rising crossing of the
* divider's clock pins before it, in ps, mean of three edges (the chain delay is this plus whole
* input periods; its spread over p is the figure), and power_mw: the divider's vddh and vdd,
* without its 50 uA reference (which the bias block draws from vddh).
* fck is the ring's frequency, 2.875 GHz unless the run sets it (signoff sim ... --at fck=5.2e9 for the
* DCO's top band at ff_cold).
* The divider sees what it sees in the design: divbuf on a ring node, the 6 fF clock route, the bias
* block's ib_div. Fixtures: the ring node pair (below), the terminations of the other bias outputs,
* the p lines (the logic's 80 ps CMOS edges on 30 fF of route) and div_out's 15 fF (DTC input).
.options method=trap
.param fck = 2.875e9
.csparam fck_cs = {fck}
* ramps 100 ps, or 0.3 of a period above 3 GHz
.param tramp = {min(100p, 0.3/fck)}
* Start: the supplies of the ring fixture, the divbuf and the divider rise from 0 in 2 ns and the
* ring current starts after that (ngspice finds no dependable operating point for the divider's
* latches and TSPC nodes at full supply; from 0 every node is defined); the bias block stays on dc.

* ring node pair, fixture: a DCO stage's 393 ohm rppd loads on its own copy of vddh and its 0.85 mA
* switched between them (0.33 V a side) at fck
Vring vring 0 PWL(0 0 2n {vddh})
XRrp vring rp 0 rppd w=2u l=2.76u
XRrn vring rn 0 rppd w=2u l=2.76u
Iswp rp 0 PULSE(0 0.85m 2n {tramp} {tramp} {0.5/fck - tramp} {1/fck})
Iswn rn 0 PULSE(0 0.85m {2n + 0.5/fck} {tramp} {tramp} {0.5/fck - tramp} {1/fck})

* bias block on its own copies of the supplies; ib_div and ib_divbuf0 are used, the other outputs
* end in diode fixtures inside the bias output compliance
Vbh vbh 0 {vddh}
Vbd vbd 0 {vdd}
Xbias ib_dco ib ib_pd ibb ib_db1 ib_db2 ib_db3 ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7
+ vbh vbd 0 bias
XDt1  ib_dco ib_dco 0 0 npn13G2 Nx=1
XDt2  ib_pd  ib_pd  0 0 npn13G2 Nx=1
XDt3  ib_db1 ib_db1 0 0 npn13G2 Nx=1
XDt4  ib_db2 ib_db2 0 0 npn13G2 Nx=1
XDt5  ib_db3 ib_db3 0 0 npn13G2 Nx=1
XDt6  ib_b0  ib_b0  0 0 npn13G2 Nx=1
XDt7  ib_b1  ib_b1  0 0 npn13G2 Nx=1
XDt8  ib_b2  ib_b2  0 0 npn13G2 Nx=1
XDt9  ib_b3  ib_b3  0 0 npn13G2 Nx=1
XDt10 ib_b4  ib_b4  0 0 npn13G2 Nx=1
XDt11 ib_b5  ib_b5  0 0 npn13G2 Nx=1
XDt12 ib_b6  ib_b6  0 0 npn13G2 Nx=1
XDt13 ib_b7  ib_b7  0 0 npn13G2 Nx=1

* divbuf on the ring node (its own copy of vddh), the clock route of the top netlist (6 fF a side)
Vdbh vdbh 0 PWL(0 0 2n {vddh})
Xdb ckp ckn rp rn ibb vdbh 0 divbuf
Cwp ckp 0 6f
Cwn ckn 0 6f

* p lines, fixture: the logic's CMOS edges (80 ps) on 30 fF of route: p = 0, then 12 at 40 ns, 13 at
* 102 ns, 14 at 165 ns; each window below starts two periods after the change
Vp3 p3 0 PWL(0 0 40n 0 40.08n {vdd})
Vp2 p2 0 PWL(0 0 40n 0 40.08n {vdd})
Vp1 p1 0 PWL(0 0 165n 0 165.08n {vdd})
Vp0 p0 0 PWL(0 0 102n 0 102.08n {vdd} 165n {vdd} 165.08n 0)
Cwp3 p3 0 30f
Cwp2 p2 0 30f
Cwp1 p1 0 30f
Cwp0 p0 0 30f

* the divider on its own supplies (counted); div_out into the DTC input's 15 fF, ck8 into 30 fF
Vh vh 0 PWL(0 0 2n {vddh})
Vd vd 0 PWL(0 0 2n {vdd})
* rst held low: the divider runs from its supply ramp
Xdiv div_out ck8 ckp ckn p3 p2 p1 p0 0 ib vh vd 0 div
Cdo div_out 0 15f
Cck8 ck8 0 30f

* 230 ns, 5 ps steps (70 an input period at 2.875 GHz, 36 at 5.5 GHz)
.tran 5p 230n 0 5p

.control
run
let fin = fck_cs
meas tran vdm find v(vd) at=20n
meas tran vhm find v(vh) at=20n
let vth = vdm/2
* for each p: three div_out periods from the first rising edge after the window start
let tdl = vector(4)
let tdl[0] = 15n
let tdl[1] = 62n
let tdl[2] = 124n
let tdl[3] = 187n
set plist = ( 0 12 13 14 )
let k = 0
foreach pv $plist
  let td = tdl[k]
  meas tran t1 when v(div_out)=$&vth rise=1 td=$&td
  meas tran t4 when v(div_out)=$&vth rise=4 td=$&td
  let n_p$pv = (t4-t1)/3*fin
  * ck8 rising edges in (t1, t4]: ck8 rises before the div_out edge it causes
  let cnt = 0
  let j = 1
  while j le 11
    * a failed search keeps the old value: start each from one second
    let tc = 1
    meas tran tc when v(ck8)=$&vth rise=$&j td=$&t1
    let cnt = cnt + (tc le t4)
    let j = j + 1
  end
  let ck8_per_div_p$pv = cnt/3
  * div_out edges 2 to 4, each after the last rising crossing of the clock pins before it
  let tds = 0
  let j = 2
  while j le 4
    meas tran te when v(div_out)=$&vth rise=$&j td=$&td
    let tck = 1
    meas tran tck when v(ckp)=v(ckn) rise=last from=$&t1 to=$&te
    let tds = tds + te - tck
    let j = j + 1
  end
  let td_p$pv = tds/3*1e12
  let k = k + 1
end
meas tran ih avg i(vh) from=15n to=230n
meas tran id avg i(vd) from=15n to=230n
let power_mw = -1e3*(ih*vhm+id*vdm)
print ck8_per_div_p0 ck8_per_div_p12 ck8_per_div_p13 ck8_per_div_p14
print n_p0 n_p12 n_p13 n_p14
print td_p0 td_p12 td_p13 td_p14
print power_mw
.endc
.end
