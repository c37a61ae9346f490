phbuf bench: one phase buffer driven by the ring, loaded by four lane samplers
* Prints edge_2080_ps (20-80 % at the lane sampler bases, worst of rise and fall on both sides),
* swing_v (single-ended at the sampler bases, the smaller side), delay_ps (input crossing to
* sampler-base crossing, mean of both directions), power_mw (vddh and ib of the buffer only) and
* cin_ff (input capacitance a ring node sees: fundamental of the input current over the fundamental
* of the input voltage at the ring's frequency, large signal, both inputs driven), with in_swing_v
* (the ring node's single-ended swing at the buffer's inputs, the smaller side) and f_ghz.
* The buffer under test is xpb1 on stage 1 of the DCO, whose every node carries the top's loads: one
* divider buffer, two phase buffers and 10 fF of route. The other phase buffers drive lane_rc.
.include $ROOT/benches/lane_load.sp
.include $ROOT/benches/lane_rc.sp
.include $ROOT/benches/divck_load.sp

* supplies: the buffer under test on its own vddh source (counted) and its lanes on vl (not counted),
* the other lanes on vddl; both lane supplies follow vddh as the receiver's rail does
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddh}
Vh vh 0 {vddh}
Vl vl 0 {vddh}

* bias, with the top's route; ib_b1 feeds the buffer under test through an ammeter
xbias ib_dco ib_div ib_pd ib_db0 ib_db1 ib_db2 ib_db3
+ ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7 vddh vdd 0 bias
xt_ib_div ib_div ib_div 0 0 npn13G2 Nx=1
xt_ib_pd ib_pd ib_pd 0 0 npn13G2 Nx=1
Cw_ib_dco ib_dco 0 40f
Cw_ib_db0 ib_db0 0 40f
Cw_ib_db1 ib_db1 0 40f
Cw_ib_db2 ib_db2 0 40f
Cw_ib_db3 ib_db3 0 40f
Cw_ib_b0 ib_b0 0 40f
Cw_ib_b1 ib_b1 0 40f
Cw_ib_b2 ib_b2 0 40f
Cw_ib_b3 ib_b3 0 40f
Cw_ib_b4 ib_b4 0 40f
Cw_ib_b5 ib_b5 0 40f
Cw_ib_b6 ib_b6 0 40f
Cw_ib_b7 ib_b7 0 40f
Vmib ib_b1 ib 0

* DCO
xdco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0
+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib_dco vddh vdd 0 dco
Cw_o0p o0p 0 10f
Cw_o0n o0n 0 10f
Cw_o1p o1p 0 10f
Cw_o1n o1n 0 10f
Cw_o2p o2p 0 10f
Cw_o2n o2n 0 10f
Cw_o3p o3p 0 10f
Cw_o3n o3n 0 10f

* divider clock buffer into the divider's clock input, replicas into their stubs
xdb0 ckp ckn o0p o0n ib_db0 vddh 0 divbuf
xdb1 rk1p rk1n o1p o1n ib_db1 vddh 0 divbuf
xdb2 rk2p rk2n o2p o2n ib_db2 vddh 0 divbuf
xdb3 rk3p rk3n o3p o3n ib_db3 vddh 0 divbuf
Cw_ckp ckp 0 6f
Cw_ckn ckn 0 6f
Cw_rk1p rk1p 0 6f
Cw_rk1n rk1n 0 6f
Cw_rk2p rk2p 0 6f
Cw_rk2n rk2n 0 6f
Cw_rk3p rk3p 0 6f
Cw_rk3n rk3n 0 6f
xdl0 ckp ckn vddh 0 divck_load

* phase buffers, the one under test on stage 1 behind ammeters for its input current
Vmp o1p inp 0
Vmn o1n inn 0
xpb0 ph0p ph0n o0p o0n ib_b0 vddh 0 phbuf
xpb1 outp outn inp inn ib vh 0 phbuf
xpb2 ph2p ph2n o2p o2n ib_b2 vddh 0 phbuf
xpb3 ph3p ph3n o3p o3n ib_b3 vddh 0 phbuf
xpb4 ph4p ph4n o0n o0p ib_b4 vddh 0 phbuf
xpb5 ph5p ph5n o1n o1p ib_b5 vddh 0 phbuf
xpb6 ph6p ph6n o2n o2p ib_b6 vddh 0 phbuf
xpb7 ph7p ph7n o3n o3p ib_b7 vddh 0 phbuf
xll outp outn vl 0 lane_load
xl0 ph0p ph0n vddl 0 lane_rc
xl2 ph2p ph2n vddl 0 lane_rc
xl3 ph3p ph3n vddl 0 lane_rc
xl4 ph4p ph4n vddl 0 lane_rc
xl5 ph5p ph5n vddl 0 lane_rc
xl6 ph6p ph6n vddl 0 lane_rc
xl7 ph7p ph7n vddl 0 lane_rc

* codes as in benches/phases.sp: fine 1024, the band nearest 2.875 GHz at the corner
.param band = {vdd < 1.17 ? 51 : (vdd > 1.23 ? 11 : 33)}
Vcb5 cb5 0 {vdd*(floor(band/32) - 2*floor(band/64))}
Vcb4 cb4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vcb3 cb3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vcb2 cb2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vcb1 cb1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vcb0 cb0 0 {vdd*(band - 2*floor(band/2))}
Vft14 ft14 0 0
Vft13 ft13 0 0
Vft12 ft12 0 0
Vft11 ft11 0 0
Vft10 ft10 0 0
Vft9 ft9 0 0
Vft8 ft8 0 0
Vft7 ft7 0 {vdd}
Vft6 ft6 0 {vdd}
Vft5 ft5 0 {vdd}
Vft4 ft4 0 {vdd}
Vft3 ft3 0 {vdd}
Vft2 ft2 0 {vdd}
Vft1 ft1 0 {vdd}
Vft0 ft0 0 {vdd}
Vfb6 fb6 0 0
Vfb5 fb5 0 0
Vfb4 fb4 0 0
Vfb3 fb3 0 0
Vfb2 fb2 0 0
Vfb1 fb1 0 0
Vfb0 fb0 0 0

* start-up: the operating point with the ring level, then a kick
Ikick o0n 0 pulse(0 300u 0.1n 20p 20p 60p 1)
.options method=trap reltol=1e-4 rshunt=1e12

.control
save inp inn xll.bp1 xll.bn1 i(vh) i(vmib) i(vmp) vh
tran 2p 16n 0 2p
* figures over the eight ring periods from the first input rising crossing after 10 ns
let vdi = v(inp)-v(inn)
meas tran t1 when vdi=0 rise=1 td=10n
meas tran t2 when vdi=0 rise=9 td=10n
let f0 = 8/(t2-t1)
let f_ghz = f0/1e9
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
* the drive: the ring node's swing at the buffer's inputs
meas tran ipmax max v(inp) from=$&t1 to=$&t2
meas tran ipmin min v(inp) from=$&t1 to=$&t2
meas tran inmax max v(inn) from=$&t1 to=$&t2
meas tran inmin min v(inn) from=$&t1 to=$&t2
let swip = ipmax-ipmin
let swin = inmax-inmin
let in_swing_v = (swip lt swin)*swip + (swip ge swin)*swin
* delay: differential crossings, input to sampler bases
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
* input capacitance: C = Im(I1/V1)/w from the cosine and sine integrals over the eight periods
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
print edge_2080_ps swing_v delay_ps power_mw cin_ff in_swing_v f_ghz
.endc
.end
