stress: every analog block running together, the largest Vce of each block's HBTs and the bias devices' base currents
* method and figures: doc/benches.md
* The bias and the DCO start on the full supplies and every other block on copies ramped from 0 in
* 2 ns: ngspice finds no operating point for the whole top, and from a ramp the bias would take 0.55 to
* 0.75 us to settle and the DCO's mirror-line filter (1 us) several more. The record judged by benches/stress_vce.py starts at 35 ns, once the ring's tails have
* heated and the detector's cascode bias has settled.
.include $ROOT/benches/lane_rc.sp

* supplies: vrh and vrl are the ramped copies
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Vrh vrh 0 pwl(0 0 2n {vddh})
Vrl vrl 0 pwl(0 0 2n {vdd})
Vvddl vddl 0 pwl(0 0 2n {vddh})

* the ring reaches the buffers through switches (1 ohm) closed at 2.5 ns, once vrh is up: at ff_cold its 2.4 V
* on the unpowered buffers' bases forward-biased their collector junctions, and no first time step was found
Vsw sw 0 pwl(0 0 2.4n 0 2.5n 1)
.model ring_on sw vt=0.5 vh=0 ron=1 roff=1e12
.model hold_on sw vt=-0.5 vh=0 ron=1k roff=1e12

* reference: 100 MHz, 0 to 0.8 V open circuit behind 50 ohm
Vref refsrc 0 pulse(0 0.8 3n 125p 125p 4.875n 10n)
Rref refsrc ref_in 50

* bias
xbias ib_dco ib_div ib_pd ib_db0 ib_db1 ib_db2 ib_db3
+ ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7 vddh vdd 0 bias
Cw_ib_dco ib_dco 0 40f
Cw_ib_div ib_div 0 40f
Cw_ib_pd  ib_pd  0 40f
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
Cw_cb5 cb5 0 30f
Cw_cb4 cb4 0 30f
Cw_cb3 cb3 0 30f
Cw_cb2 cb2 0 30f
Cw_cb1 cb1 0 30f
Cw_cb0 cb0 0 30f
Cw_ft14 ft14 0 30f
Cw_ft13 ft13 0 30f
Cw_ft12 ft12 0 30f
Cw_ft11 ft11 0 30f
Cw_ft10 ft10 0 30f
Cw_ft9 ft9 0 30f
Cw_ft8 ft8 0 30f
Cw_ft7 ft7 0 30f
Cw_ft6 ft6 0 30f
Cw_ft5 ft5 0 30f
Cw_ft4 ft4 0 30f
Cw_ft3 ft3 0 30f
Cw_ft2 ft2 0 30f
Cw_ft1 ft1 0 30f
Cw_ft0 ft0 0 30f
Cw_fb6 fb6 0 30f
Cw_fb5 fb5 0 30f
Cw_fb4 fb4 0 30f
Cw_fb3 fb3 0 30f
Cw_fb2 fb2 0 30f
Cw_fb1 fb1 0 30f
Cw_fb0 fb0 0 30f

* the ring's nodes to the buffers' inputs, and the inputs' hold on vrh until 2.5 ns
Sr0p o0p o0p_b sw 0 ring_on
Sh0p vrh o0p_b 0 sw hold_on
Sr0n o0n o0n_b sw 0 ring_on
Sh0n vrh o0n_b 0 sw hold_on
Sr1p o1p o1p_b sw 0 ring_on
Sh1p vrh o1p_b 0 sw hold_on
Sr1n o1n o1n_b sw 0 ring_on
Sh1n vrh o1n_b 0 sw hold_on
Sr2p o2p o2p_b sw 0 ring_on
Sh2p vrh o2p_b 0 sw hold_on
Sr2n o2n o2n_b sw 0 ring_on
Sh2n vrh o2n_b 0 sw hold_on
Sr3p o3p o3p_b sw 0 ring_on
Sh3p vrh o3p_b 0 sw hold_on
Sr3n o3n o3n_b sw 0 ring_on
Sh3n vrh o3n_b 0 sw hold_on

* divider clock buffer and its replicas
xdb0 ckp ckn o0p_b o0n_b ib_db0 vrh 0 divbuf
xdb1 rk1p rk1n o1p_b o1n_b ib_db1 vrh 0 divbuf
xdb2 rk2p rk2n o2p_b o2n_b ib_db2 vrh 0 divbuf
xdb3 rk3p rk3n o3p_b o3n_b ib_db3 vrh 0 divbuf
Cw_ckp ckp 0 6f
Cw_ckn ckn 0 6f
Cw_rk1p rk1p 0 6f
Cw_rk1n rk1n 0 6f
Cw_rk2p rk2p 0 6f
Cw_rk2n rk2n 0 6f
Cw_rk3p rk3p 0 6f
Cw_rk3n rk3n 0 6f

* phase buffers, lanes on vddl
xpb0 ph0p ph0n o0p_b o0n_b ib_b0 vrh 0 phbuf
xpb1 ph1p ph1n o1p_b o1n_b ib_b1 vrh 0 phbuf
xpb2 ph2p ph2n o2p_b o2n_b ib_b2 vrh 0 phbuf
xpb3 ph3p ph3n o3p_b o3n_b ib_b3 vrh 0 phbuf
xpb4 ph4p ph4n o0n_b o0p_b ib_b4 vrh 0 phbuf
xpb5 ph5p ph5n o1n_b o1p_b ib_b5 vrh 0 phbuf
xpb6 ph6p ph6n o2n_b o2p_b ib_b6 vrh 0 phbuf
xpb7 ph7p ph7n o3n_b o3p_b ib_b7 vrh 0 phbuf
xl0 ph0p ph0n vddl 0 lane_rc
xl1 ph1p ph1n vddl 0 lane_rc
xl2 ph2p ph2n vddl 0 lane_rc
xl3 ph3p ph3n vddl 0 lane_rc
xl4 ph4p ph4n vddl 0 lane_rc
xl5 ph5p ph5n vddl 0 lane_rc
xl6 ph6p ph6n vddl 0 lane_rc
xl7 ph7p ph7n vddl 0 lane_rc

* divider
xdiv div_out ck8 ckp ckn p3 p2 p1 p0 div_rst ib_div vrh vrl 0 div
Cw_p3 p3 0 30f
Cw_p2 p2 0 30f
Cw_p1 p1 0 30f
Cw_p0 p0 0 30f
Cw_div_rst div_rst 0 30f
Cw_div_out div_out 0 4f
Cw_ck8 ck8 0 30f

* DTC
xdtc dtc_out div_out d7 d6 d5 d4 d3 d2 d1 d0 vrl 0 dtc
Cw_d7 d7 0 30f
Cw_d6 d6 0 30f
Cw_d5 d5 0 30f
Cw_d4 d4 0 30f
Cw_d3 d3 0 30f
Cw_d2 d2 0 30f
Cw_d1 d1 0 30f
Cw_d0 d0 0 30f
Cw_dtc_out dtc_out 0 4f

* reference receiver and detector
xref ref_ck ref_in vrl 0 refbuf
xpd bb ref_ck dtc_out ib_pd vrh vrl 0 bbpd
Cw_ref_ck ref_ck 0 20f
Cw_bb bb 0 20f

* the logic's lines: band 34, fine 1024, p 11 then 12 from 36 ns (both levels of every p bit), d 4
Vcb5 cb5 0 {vdd}
Vcb4 cb4 0 0
Vcb3 cb3 0 0
Vcb2 cb2 0 0
Vcb1 cb1 0 {vdd}
Vcb0 cb0 0 0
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
Vp3 p3 0 {vdd}
Vp2 p2 0 pwl(0 0 35.96n 0 36.04n {vdd})
Vp1 p1 0 pwl(0 {vdd} 35.96n {vdd} 36.04n 0)
Vp0 p0 0 pwl(0 {vdd} 35.96n {vdd} 36.04n 0)
Vd7 d7 0 0
Vd6 d6 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 {vdd}
Vd1 d1 0 0
Vd0 d0 0 0
Vrst div_rst 0 0

* bias devices: mirror references, the divider's vref device, the detector's cascode bias, the DCO's
* mirror-line, vxb and band-gate followers and the bandgap core
.save all
+ @q.xbias.xq1.qnpn13g2[ib] @q.xbias.xq2.qnpn13g2[ib] @q.xbias.xq5.qnpn13g2[ib]
+ @q.xdco.xqd.qnpn13g2[ib] @q.xdco.xqr.qnpn13g2[ib] @q.xdco.xqf.qnpn13g2[ib] @q.xdco.xqx.qnpn13g2[ib] @q.xdco.xqg.qnpn13g2[ib]
+ @q.xdb0.xqr.qnpn13g2[ib] @q.xdb1.xqr.qnpn13g2[ib] @q.xdb2.xqr.qnpn13g2[ib] @q.xdb3.xqr.qnpn13g2[ib]
+ @q.xpb0.xqr.qnpn13g2[ib] @q.xpb1.xqr.qnpn13g2[ib] @q.xpb2.xqr.qnpn13g2[ib] @q.xpb3.xqr.qnpn13g2[ib]
+ @q.xpb4.xqr.qnpn13g2[ib] @q.xpb5.xqr.qnpn13g2[ib] @q.xpb6.xqr.qnpn13g2[ib] @q.xpb7.xqr.qnpn13g2[ib]
+ @q.xdiv.xqref.qnpn13g2[ib] @q.xdiv.xqvr.qnpn13g2[ib]
+ @q.xpd.xqib.qnpn13g2[ib] @q.xpd.xqc1.qnpn13g2[ib] @q.xpd.xqc2.qnpn13g2[ib]
* rshunt: nodes that only an off MOS reaches (doc/failures.md)
.options method=trap reltol=1e-4 rshunt=1e12

.control
tran 7p 61n 35n 7p
let vth = v(vdd)[0]/2
let ring = v(o0p) - v(o0n)
meas tran tr1 when ring=0 rise=1
meas tran tr2 when ring=0 rise=41
let f_dco_ghz = 40/(tr2 - tr1)/1e9
* the first whole divider period in the window, counted in ring cycles: the ring's rising crossings
* after one div_out edge up to the next (each edge is the same delay after a ring edge)
meas tran td1 when v(div_out)=vth rise=1
meas tran td2 when v(div_out)=vth rise=2
let guess = floor((td2 - td1)*f_dco_ghz*1e9 + 0.5)
let div_cycles = -1
let k = guess - 2
while k le guess + 2
  let k1 = k + 1
  let ta = 1
  let tb = 1
  meas tran ta when ring=0 rise=$&k td=$&td1
  meas tran tb when ring=0 rise=$&k1 td=$&td1
  if ta le td2
    if tb gt td2
      let div_cycles = k
    end
  end
  let k = k + 1
end
meas tran tf1 when v(ref_ck)=vth rise=1
meas tran tf2 when v(ref_ck)=vth rise=2
let ref_period_ns = (tf2 - tf1)*1e9
print f_dco_ghz div_cycles ref_period_ns
set filetype=binary
write stress.raw
.endc
.end
