* sprigclk_analog: analog top, leaf blocks and route estimates (0.2 fF/um)
.subckt sprigclk_analog ref_in
+ cb5 cb4 cb3 cb2 cb1 cb0
+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ fb6 fb5 fb4 fb3 fb2 fb1 fb0
+ p3 p2 p1 p0 d7 d6 d5 d4 d3 d2 d1 d0
+ bb ref_ck ck8 div_rst
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ vddh vdd vss

* bias, one current a block (about 200 um each)
xbias ib_dco ib_div ib_pd ib_db0 ib_db1 ib_db2 ib_db3
+ ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7 vddh vdd vss bias
Cw_ib_dco ib_dco vss 40f
Cw_ib_div ib_div vss 40f
Cw_ib_pd  ib_pd  vss 40f
Cw_ib_db0 ib_db0 vss 40f
Cw_ib_db1 ib_db1 vss 40f
Cw_ib_db2 ib_db2 vss 40f
Cw_ib_db3 ib_db3 vss 40f
Cw_ib_b0 ib_b0 vss 40f
Cw_ib_b1 ib_b1 vss 40f
Cw_ib_b2 ib_b2 vss 40f
Cw_ib_b3 ib_b3 vss 40f
Cw_ib_b4 ib_b4 vss 40f
Cw_ib_b5 ib_b5 vss 40f
Cw_ib_b6 ib_b6 vss 40f
Cw_ib_b7 ib_b7 vss 40f

* DCO, each node to one divbuf and two phbufs (about 50 um)
xdco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0
+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib_dco vddh vdd vss dco
Cw_o0p o0p vss 10f
Cw_o0n o0n vss 10f
Cw_o1p o1p vss 10f
Cw_o1n o1n vss 10f
Cw_o2p o2p vss 10f
Cw_o2n o2n vss 10f
Cw_o3p o3p vss 10f
Cw_o3n o3n vss 10f
* code lines across the macro (about 150 um)
Cw_cb5 cb5 vss 30f
Cw_cb4 cb4 vss 30f
Cw_cb3 cb3 vss 30f
Cw_cb2 cb2 vss 30f
Cw_cb1 cb1 vss 30f
Cw_cb0 cb0 vss 30f
Cw_ft14 ft14 vss 30f
Cw_ft13 ft13 vss 30f
Cw_ft12 ft12 vss 30f
Cw_ft11 ft11 vss 30f
Cw_ft10 ft10 vss 30f
Cw_ft9 ft9 vss 30f
Cw_ft8 ft8 vss 30f
Cw_ft7 ft7 vss 30f
Cw_ft6 ft6 vss 30f
Cw_ft5 ft5 vss 30f
Cw_ft4 ft4 vss 30f
Cw_ft3 ft3 vss 30f
Cw_ft2 ft2 vss 30f
Cw_ft1 ft1 vss 30f
Cw_ft0 ft0 vss 30f
Cw_fb6 fb6 vss 30f
Cw_fb5 fb5 vss 30f
Cw_fb4 fb4 vss 30f
Cw_fb3 fb3 vss 30f
Cw_fb2 fb2 vss 30f
Cw_fb1 fb1 vss 30f
Cw_fb0 fb0 vss 30f

* divider clock buffer on stage 0, biased replicas on stages 1 to 3
xdb0 ckp ckn o0p o0n ib_db0 vddh vss divbuf
xdb1 rk1p rk1n o1p o1n ib_db1 vddh vss divbuf
xdb2 rk2p rk2n o2p o2n ib_db2 vddh vss divbuf
xdb3 rk3p rk3n o3p o3n ib_db3 vddh vss divbuf
* divbuf0 to the divider (about 30 um), replicas into stubs of that length
Cw_ckp ckp vss 6f
Cw_ckn ckn vss 6f
Cw_rk1p rk1p vss 6f
Cw_rk1n rk1n vss 6f
Cw_rk2p rk2p vss 6f
Cw_rk2n rk2n vss 6f
Cw_rk3p rk3p vss 6f
Cw_rk3n rk3n vss 6f

* phase buffers, k and k+4 from one stage crossed
xpb0 ph0p ph0n o0p o0n ib_b0 vddh vss phbuf
xpb1 ph1p ph1n o1p o1n ib_b1 vddh vss phbuf
xpb2 ph2p ph2n o2p o2n ib_b2 vddh vss phbuf
xpb3 ph3p ph3n o3p o3n ib_b3 vddh vss phbuf
xpb4 ph4p ph4n o0n o0p ib_b4 vddh vss phbuf
xpb5 ph5p ph5n o1n o1p ib_b5 vddh vss phbuf
xpb6 ph6p ph6n o2n o2p ib_b6 vddh vss phbuf
xpb7 ph7p ph7n o3n o3p ib_b7 vddh vss phbuf

* divider, p lines and div_rst from the logic (about 150 um)
xdiv div_out ck8 ckp ckn p3 p2 p1 p0 div_rst ib_div vddh vdd vss div
Cw_p3 p3 vss 30f
Cw_p2 p2 vss 30f
Cw_p1 p1 vss 30f
Cw_p0 p0 vss 30f
Cw_div_rst div_rst vss 30f
* div_out to the DTC (about 20 um), ck8 to the logic (about 150 um)
Cw_div_out div_out vss 4f
Cw_ck8 ck8 vss 30f

* DTC, code lines from the logic (about 150 um)
xdtc dtc_out div_out d7 d6 d5 d4 d3 d2 d1 d0 vdd vss dtc
Cw_d7 d7 vss 30f
Cw_d6 d6 vss 30f
Cw_d5 d5 vss 30f
Cw_d4 d4 vss 30f
Cw_d3 d3 vss 30f
Cw_d2 d2 vss 30f
Cw_d1 d1 vss 30f
Cw_d0 d0 vss 30f
* dtc_out to the detector (about 20 um)
Cw_dtc_out dtc_out vss 4f

* reference receiver and detector
xref ref_ck ref_in vdd vss refbuf
xpd bb ref_ck dtc_out ib_pd vddh vdd vss bbpd
* ref_ck to the detector and the clock root, bb to the logic (about 100 um each)
Cw_ref_ck ref_ck vss 20f
Cw_bb bb vss 20f
.ends sprigclk_analog
