phases bench: spacing of the eight phase buffers' outputs on the ring, with every load the top gives it
* method and figures: doc/benches.md; benches/phases_spacing.py reads the record
.include $ROOT/benches/lane_rc.sp
.include $ROOT/benches/divck_load.sp

* supplies, the lanes on vddl, which follows vddh as the receiver's rail does
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddh}

* bias, with the route of the top; ib_div and ib_pd end in diode fixtures
xbias ib_dco ib_div ib_pd ib_db0 ib_db1 ib_db2 ib_db3
+ ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7 vddh vdd 0 bias
xt_ib_div ib_div ib_div 0 0 npn13G2 Nx=1
xt_ib_pd ib_pd ib_pd 0 0 npn13G2 Nx=1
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

* divider clock buffer into the divider's clock input, replicas into their stubs. divck_load, not
* circuits/div.sp: with the divider ngspice found no operating point for half the mismatch samples,
* and at tt it moved no spacing by more than 0.002 ps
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

* phase buffers, k and k+4 from one stage crossed, into the lanes
xpb0 ph0p ph0n o0p o0n ib_b0 vddh 0 phbuf
xpb1 ph1p ph1n o1p o1n ib_b1 vddh 0 phbuf
xpb2 ph2p ph2n o2p o2n ib_b2 vddh 0 phbuf
xpb3 ph3p ph3n o3p o3n ib_b3 vddh 0 phbuf
xpb4 ph4p ph4n o0n o0p ib_b4 vddh 0 phbuf
xpb5 ph5p ph5n o1n o1p ib_b5 vddh 0 phbuf
xpb6 ph6p ph6n o2n o2p ib_b6 vddh 0 phbuf
xpb7 ph7p ph7n o3n o3p ib_b7 vddh 0 phbuf
xl0 ph0p ph0n vddl 0 lane_rc
xl1 ph1p ph1n vddl 0 lane_rc
xl2 ph2p ph2n vddl 0 lane_rc
xl3 ph3p ph3n vddl 0 lane_rc
xl4 ph4p ph4n vddl 0 lane_rc
xl5 ph5p ph5n vddl 0 lane_rc
xl6 ph6p ph6n vddl 0 lane_rc
xl7 ph7p ph7n vddl 0 lane_rc

* codes: fine 1024 takes one thermometer line out on every ring node; the band nearest 2.875 GHz
* there follows the corner's vdd (33 at tt, 51 at ss_hot, 11 at ff_cold)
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

* start-up: the operating point is found with the ring level and a kick starts it. An .ic kick left
* 0.4 ps on pairs 3 and 7 that took 30 ns to fade
Ikick o0n 0 pulse(0 300u 0.1n 20p 20p 60p 1)
.options method=trap reltol=1e-4 rshunt=1e12

.control
save vdd cb5 cb4 cb3 cb2 cb1 cb0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
* record from 6 ns: the spacings settle within 0.01 ps by 3 ns
tran 7p 13n 6n 7p
let last = length(time) - 1
let vth = v(vdd)[0]/2
let band = 32*(v(cb5)[last] gt vth) + 16*(v(cb4)[last] gt vth) + 8*(v(cb3)[last] gt vth)
let band = band + 4*(v(cb2)[last] gt vth) + 2*(v(cb1)[last] gt vth) + (v(cb0)[last] gt vth)
print band
let ph0 = v(ph0p) - v(ph0n)
let ph1 = v(ph1p) - v(ph1n)
let ph2 = v(ph2p) - v(ph2n)
let ph3 = v(ph3p) - v(ph3n)
let ph4 = v(ph4p) - v(ph4n)
let ph5 = v(ph5p) - v(ph5n)
let ph6 = v(ph6p) - v(ph6n)
let ph7 = v(ph7p) - v(ph7n)
set wr_vecnames
set wr_singlescale
wrdata phases.txt ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
.endc
.end
