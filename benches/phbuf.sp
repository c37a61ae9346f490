phbuf bench: one phase buffer driven as a ring node pair drives it, loaded by four lane samplers
* Prints edge_2080_ps (20-80 % at the lane sampler bases, worst of rise and fall on both sides),
* swing_v (single-ended at the sampler bases, the smaller side), delay_ps (input crossing to
* sampler-base crossing, mean of both directions), power_mw (vddh and ib of the buffer only) and
* cin_ff (input capacitance a ring node sees: fundamental of the input current over the fundamental
* of the input voltage at 2.875 GHz, large signal, both inputs driven).
* Fixtures: the ring node source, the lane load, and the terminations of the unused bias outputs.
.include $ROOT/benches/lane_load.sp
.options method=trap

* ring node pair, fixture: the ring stage's rppd loads (about 400 ohm) from its own copy of vddh, and
* the stage's 1 mA switched between them with 100 ps ramps (the ring's 20-80 % edge near 60 ps, the
* slow side of a four-stage ring at 2.9 GHz): 0.4 V swing per side, 2.875 GHz
Vring vring 0 {vddh}
XRrp vring rp 0 rppd w=1u l=1.28u
XRrn vring rn 0 rppd w=1u l=1.28u
Iswp rp 0 PULSE(0 1m 0 100p 100p 73.913p 347.826p)
Iswn rn 0 PULSE(1m 0 0 100p 100p 73.913p 347.826p)
* ammeters for the input current
Vmp rp inp 0
Vmn rn inn 0

* bias: the IP's bias block on its own copy of the supplies; ib_buf0 feeds the buffer through an
* ammeter, the other outputs end in diode fixtures inside the bias output compliance
Vbh vbh 0 {vddh}
Vbd vbd 0 {vdd}
Xbias ib_dco ib_div ib_pd ib_db0 ib_db1 ib_db2 ib_db3 ibx ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7
+ vbh vbd 0 bias
Vmib ibx ib 0
XDt1  ib_dco ib_dco 0 0 npn13G2 Nx=1
XDt2  ib_div ib_div 0 0 npn13G2 Nx=1
XDt3  ib_pd  ib_pd  0 0 npn13G2 Nx=1
XDt4  ib_db0 ib_db0 0 0 npn13G2 Nx=1
XDt5  ib_db1 ib_db1 0 0 npn13G2 Nx=1
XDt6  ib_db2 ib_db2 0 0 npn13G2 Nx=1
XDt7  ib_db3 ib_db3 0 0 npn13G2 Nx=1
XDt8  ib_b1  ib_b1  0 0 npn13G2 Nx=1
XDt9  ib_b2  ib_b2  0 0 npn13G2 Nx=1
XDt10 ib_b3  ib_b3  0 0 npn13G2 Nx=1
XDt11 ib_b4  ib_b4  0 0 npn13G2 Nx=1
XDt12 ib_b5  ib_b5  0 0 npn13G2 Nx=1
XDt13 ib_b6  ib_b6  0 0 npn13G2 Nx=1
XDt14 ib_b7  ib_b7  0 0 npn13G2 Nx=1

* the buffer on its own vddh source (counted), the lanes on the bench supply vddl (not counted);
* vddl follows vddh as the receiver's 2.5 V rail does
Vh vh 0 {vddh}
Vl vl 0 {vddh}
Xdut outp outn inp inn ib vh 0 phbuf
Xll  outp outn vl 0 lane_load

* 20 periods, 200 steps a period; figures from periods 12 to 20
.tran 1.739p 6.9565n 0 1.739p

.control
run
let f0 = 2.875e9
let t1 = 12/f0
let t2 = 20/f0
* sampler 1 bases (all four samplers see the same wire)
let bp = v(xll.bp1)
let bn = v(xll.bn1)
meas tran bpmax max bp from=$&t1 to=$&t2
meas tran bpmin min bp from=$&t1 to=$&t2
meas tran bnmax max bn from=$&t1 to=$&t2
meas tran bnmin min bn from=$&t1 to=$&t2
let swp = bpmax-bpmin
let swn = bnmax-bnmin
let p20 = bpmin+0.2*swp
let p80 = bpmin+0.8*swp
let n20 = bnmin+0.2*swn
let n80 = bnmin+0.8*swn
* each edge: the first crossing of its 20 % (or 80 %) level after t1, then the other level after that
meas tran rp1 when bp=$&p20 rise=1 td=$&t1
meas tran rp2 when bp=$&p80 rise=1 td=$&rp1
meas tran fp1 when bp=$&p80 fall=1 td=$&t1
meas tran fp2 when bp=$&p20 fall=1 td=$&fp1
meas tran rn1 when bn=$&n20 rise=1 td=$&t1
meas tran rn2 when bn=$&n80 rise=1 td=$&rn1
meas tran fn1 when bn=$&n80 fall=1 td=$&t1
meas tran fn2 when bn=$&n20 fall=1 td=$&fn1
let trp = rp2-rp1
let tfp = fp2-fp1
let trn = rn2-rn1
let tfn = fn2-fn1
let e1 = (trp gt tfp)*trp + (trp le tfp)*tfp
let e2 = (trn gt tfn)*trn + (trn le tfn)*tfn
let edge_2080_ps = 1e12*((e1 gt e2)*e1 + (e1 le e2)*e2)
let swing_v = (swp lt swn)*swp + (swp ge swn)*swn
* delay: differential crossings, input to sampler bases
let vdi = v(inp)-v(inn)
let vdo = bp-bn
meas tran tir when vdi=0 rise=1 td=$&t1
meas tran tor when vdo=0 rise=1 td=$&tir
meas tran tif when vdi=0 fall=1 td=$&t1
meas tran tof when vdo=0 fall=1 td=$&tif
let delay_ps = 1e12*((tor-tir)+(tof-tif))/2
* power: the buffer's vddh and its reference current (drawn from vddh in the bias block)
meas tran ih avg i(vh) from=$&t1 to=$&t2
meas tran iib avg i(vmib) from=$&t1 to=$&t2
meas tran vhm avg v(vh) from=$&t1 to=$&t2
let power_mw = 1e3*vhm*(iib-ih)
* input capacitance: C = Im(I1/V1)/w from the cosine and sine integrals over 8 whole periods
let w0 = 2*pi*f0
let cv = v(inp)*cos(w0*time)
let sv = v(inp)*sin(w0*time)
let ci = i(vmp)*cos(w0*time)
let si = i(vmp)*sin(w0*time)
meas tran avc integ cv from=$&t1 to=$&t2
meas tran avs integ sv from=$&t1 to=$&t2
meas tran aic integ ci from=$&t1 to=$&t2
meas tran ais integ si from=$&t1 to=$&t2
let cin_ff = 1e15*(aic*avs-ais*avc)/(avc*avc+avs*avs)/w0
print edge_2080_ps swing_v delay_ps power_mw cin_ff
.endc
.end
