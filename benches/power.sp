power: every analog block running together on its own supply sources, the power of each block
* method and figures: doc/benches.md
* Start-up as in benches/stress.sp: the bias and the DCO start on the full supplies and every other
* block on supplies ramped from 0 in 2 ns, and the buffers take the ring's nodes through switches
* closed at 2.5 ns. The record from 24 ns goes to power.raw for benches/power_post.py.
.include $ROOT/benches/lane_rc.sp

* supplies, one pair a block
Vvddh_bias vddh_bias 0 {vddh}
Vvdd_bias vdd_bias 0 {vdd}
Vvddh_dco vddh_dco 0 {vddh}
Vvdd_dco vdd_dco 0 {vdd}
Vvddh_db0 vddh_db0 0 pwl(0 0 2n {vddh})
Vvddh_db1 vddh_db1 0 pwl(0 0 2n {vddh})
Vvddh_db2 vddh_db2 0 pwl(0 0 2n {vddh})
Vvddh_db3 vddh_db3 0 pwl(0 0 2n {vddh})
Vvddh_pb0 vddh_pb0 0 pwl(0 0 2n {vddh})
Vvddh_pb1 vddh_pb1 0 pwl(0 0 2n {vddh})
Vvddh_pb2 vddh_pb2 0 pwl(0 0 2n {vddh})
Vvddh_pb3 vddh_pb3 0 pwl(0 0 2n {vddh})
Vvddh_pb4 vddh_pb4 0 pwl(0 0 2n {vddh})
Vvddh_pb5 vddh_pb5 0 pwl(0 0 2n {vddh})
Vvddh_pb6 vddh_pb6 0 pwl(0 0 2n {vddh})
Vvddh_pb7 vddh_pb7 0 pwl(0 0 2n {vddh})
Vvddh_div vddh_div 0 pwl(0 0 2n {vddh})
Vvdd_div vdd_div 0 pwl(0 0 2n {vdd})
Vvdd_dtc vdd_dtc 0 pwl(0 0 2n {vdd})
Vvdd_ref vdd_ref 0 pwl(0 0 2n {vdd})
Vvddh_pd vddh_pd 0 pwl(0 0 2n {vddh})
Vvdd_pd vdd_pd 0 pwl(0 0 2n {vdd})

* not counted: the lanes, and the hold on the buffers' inputs before the switches close
Vvddl vddl 0 pwl(0 0 2n {vddh})
Vhold hold 0 pwl(0 0 2n {vddh})

* the ring reaches the buffers through switches (1 ohm) closed at 2.5 ns
Vsw sw 0 pwl(0 0 2.4n 0 2.5n 1)
.model ring_on sw vt=0.5 vh=0 ron=1 roff=1e12
.model hold_on sw vt=-0.5 vh=0 ron=1k roff=1e12

* reference: 100 MHz, 0 to 0.8 V open circuit behind 50 ohm
Vref refsrc 0 pulse(0 0.8 3n 125p 125p 4.875n 10n)
Rref refsrc ref_in 50

* bias
xbias ib_dco ib_div ib_pd ib_db0 ib_db1 ib_db2 ib_db3
+ ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7 vddh_bias vdd_bias 0 bias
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
+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib_dco vddh_dco vdd_dco 0 dco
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

* the ring's nodes to the buffers' inputs, held before the switches close
Sr0p o0p o0p_b sw 0 ring_on
Sh0p hold o0p_b 0 sw hold_on
Sr0n o0n o0n_b sw 0 ring_on
Sh0n hold o0n_b 0 sw hold_on
Sr1p o1p o1p_b sw 0 ring_on
Sh1p hold o1p_b 0 sw hold_on
Sr1n o1n o1n_b sw 0 ring_on
Sh1n hold o1n_b 0 sw hold_on
Sr2p o2p o2p_b sw 0 ring_on
Sh2p hold o2p_b 0 sw hold_on
Sr2n o2n o2n_b sw 0 ring_on
Sh2n hold o2n_b 0 sw hold_on
Sr3p o3p o3p_b sw 0 ring_on
Sh3p hold o3p_b 0 sw hold_on
Sr3n o3n o3n_b sw 0 ring_on
Sh3n hold o3n_b 0 sw hold_on

* divider clock buffer and its replicas
xdb0 ckp ckn o0p_b o0n_b ib_db0 vddh_db0 0 divbuf
xdb1 rk1p rk1n o1p_b o1n_b ib_db1 vddh_db1 0 divbuf
xdb2 rk2p rk2n o2p_b o2n_b ib_db2 vddh_db2 0 divbuf
xdb3 rk3p rk3n o3p_b o3n_b ib_db3 vddh_db3 0 divbuf
Cw_ckp ckp 0 6f
Cw_ckn ckn 0 6f
Cw_rk1p rk1p 0 6f
Cw_rk1n rk1n 0 6f
Cw_rk2p rk2p 0 6f
Cw_rk2n rk2n 0 6f
Cw_rk3p rk3p 0 6f
Cw_rk3n rk3n 0 6f

* phase buffers, lanes on vddl
xpb0 ph0p ph0n o0p_b o0n_b ib_b0 vddh_pb0 0 phbuf
xpb1 ph1p ph1n o1p_b o1n_b ib_b1 vddh_pb1 0 phbuf
xpb2 ph2p ph2n o2p_b o2n_b ib_b2 vddh_pb2 0 phbuf
xpb3 ph3p ph3n o3p_b o3n_b ib_b3 vddh_pb3 0 phbuf
xpb4 ph4p ph4n o0n_b o0p_b ib_b4 vddh_pb4 0 phbuf
xpb5 ph5p ph5n o1n_b o1p_b ib_b5 vddh_pb5 0 phbuf
xpb6 ph6p ph6n o2n_b o2p_b ib_b6 vddh_pb6 0 phbuf
xpb7 ph7p ph7n o3n_b o3p_b ib_b7 vddh_pb7 0 phbuf
xl0 ph0p ph0n vddl 0 lane_rc
xl1 ph1p ph1n vddl 0 lane_rc
xl2 ph2p ph2n vddl 0 lane_rc
xl3 ph3p ph3n vddl 0 lane_rc
xl4 ph4p ph4n vddl 0 lane_rc
xl5 ph5p ph5n vddl 0 lane_rc
xl6 ph6p ph6n vddl 0 lane_rc
xl7 ph7p ph7n vddl 0 lane_rc

* divider
xdiv div_out ck8 ckp ckn p3 p2 p1 p0 div_rst ib_div vddh_div vdd_div 0 div
Cw_p3 p3 0 30f
Cw_p2 p2 0 30f
Cw_p1 p1 0 30f
Cw_p0 p0 0 30f
Cw_div_rst div_rst 0 30f
Cw_div_out div_out 0 4f
Cw_ck8 ck8 0 30f

* DTC
xdtc dtc_out div_out d7 d6 d5 d4 d3 d2 d1 d0 vdd_dtc 0 dtc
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
xref ref_ck ref_in vdd_ref 0 refbuf
xpd bb ref_ck dtc_out ib_pd vddh_pd vdd_pd 0 bbpd
Cw_ref_ck ref_ck 0 20f
Cw_bb bb 0 20f

* the logic's lines: band 34, fine 1024, d 128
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
Vd7 d7 0 {vdd}
Vd6 d6 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vrst div_rst 0 0

* p as the word 28.75 gives it: 12, 13, 13, 13 over and over, stepped 5 ns after each div_out
* rising edge (the logic writes p 3 to 7 ns after the edge). XSPICE one-hot ring of four, p0 low in
* its first state; dac edges of 80 ps on 30 fF of route.
Vp3 p3 0 {vdd}
Vp2 p2 0 {vdd}
Vp1 p1 0 0
.model adc_th adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model dly5 d_buffer(rise_delay=5n fall_delay=5n)
.model dff1 d_dff(ic=1 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dff0 d_dff(ic=0 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model dac_p dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
Aadc [div_out] [dk] adc_th
Adly dk dkd dly5
As0 s3 dkd NULL NULL s0 NULL dff1
As1 s0 dkd NULL NULL s1 NULL dff0
As2 s1 dkd NULL NULL s2 NULL dff0
As3 s2 dkd NULL NULL s3 NULL dff0
Ap0 s0 q0 inv
Adac [q0] [p0] dac_p

* the run stops 0.5 ns after the fifth div_out rising edge from 25 ns, where the four periods
* that benches/power_post.py judges end (at most 150 ns)
Varm arm 0 pwl(0 0 24.99n 0 25n {vdd})
Aarm [arm] [armed] adc_th
Ac1 armed dk NULL NULL c1 NULL dff0
Ac2 c1 dk NULL NULL c2 NULL dff0
Ac3 c2 dk NULL NULL c3 NULL dff0
Ac4 c3 dk NULL NULL c4 NULL dff0
Ac5 c4 dk NULL NULL c5 NULL dff0
.model dly05 d_buffer(rise_delay=0.5n fall_delay=0.5n)
Adone c5 c5d dly05
Adacd [c5d] [done] dac_p

.save time v(div_out) v(o0p) v(o0n) v(done)
+ v(vddh_bias) v(vdd_bias) v(vddh_dco) v(vdd_dco)
+ v(vddh_db0) v(vddh_db1) v(vddh_db2) v(vddh_db3)
+ v(vddh_pb0) v(vddh_pb1) v(vddh_pb2) v(vddh_pb3) v(vddh_pb4) v(vddh_pb5) v(vddh_pb6) v(vddh_pb7)
+ v(vddh_div) v(vdd_div) v(vdd_dtc) v(vdd_ref) v(vddh_pd) v(vdd_pd)
+ i(vvddh_bias) i(vvdd_bias) i(vvddh_dco) i(vvdd_dco)
+ i(vvddh_db0) i(vvddh_db1) i(vvddh_db2) i(vvddh_db3)
+ i(vvddh_pb0) i(vvddh_pb1) i(vvddh_pb2) i(vvddh_pb3) i(vvddh_pb4) i(vvddh_pb5) i(vvddh_pb6) i(vvddh_pb7)
+ i(vvddh_div) i(vvdd_div) i(vvdd_dtc) i(vvdd_ref) i(vvddh_pd) i(vvdd_pd)
* rshunt: nodes that only an off MOS reaches (doc/failures.md)
.options method=trap reltol=1e-4 rshunt=1e12

.control
stop when v(done) > 0.5
tran 7p 150n 24n 7p
set filetype=binary
write power.raw
.endc
.end
