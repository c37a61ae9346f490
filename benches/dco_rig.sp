* supplies: the DCO on its own vddh and vdd sources (its power and its vdd pushing are measured),
* the rest on vddh and vdd, the lanes on vddl, which follows vddh as the receiver's 2.5 V rail does
Vhd vhd 0 {vddh}
Vdv vdv 0 {vdd}
Vh vddh 0 {vddh}
Vd vdd 0 {vdd}
Vl vddl 0 {vddh}

* bias block: every ib pin of the bench's cells; ib_div and ib_pd end in diode fixtures
Xbias ib_dco ib_div ib_pd ib_db0 ib_db1 ib_db2 ib_db3
+ ib_b0 ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7 vddh vdd 0 bias
XDt1 ib_div ib_div 0 0 npn13G2 Nx=1
XDt2 ib_pd  ib_pd  0 0 npn13G2 Nx=1

* DCO
Xdco o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0
+ ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib_dco vhd vdv 0 dco
* route estimates of the top netlist: each ring node to its divbuf and two phbufs, 10 fF
Cw0p o0p 0 10f
Cw0n o0n 0 10f
Cw1p o1p 0 10f
Cw1n o1n 0 10f
Cw2p o2p 0 10f
Cw2n o2n 0 10f
Cw3p o3p 0 10f
Cw3n o3n 0 10f

* divider clock buffers: divbuf0 drives the divider's clock input, divbuf1..3 are its replicas
Xdb0 ck0p ck0n o0p o0n ib_db0 vddh 0 divbuf
Xdb1 ck1p ck1n o1p o1n ib_db1 vddh 0 divbuf
Xdb2 ck2p ck2n o2p o2n ib_db2 vddh 0 divbuf
Xdb3 ck3p ck3n o3p o3n ib_db3 vddh 0 divbuf
* the top's 6 fF of wire a side on each divbuf output
Cw_ck0p ck0p 0 6f
Cw_ck0n ck0n 0 6f
Cw_ck1p ck1p 0 6f
Cw_ck1n ck1n 0 6f
Cw_ck2p ck2p 0 6f
Cw_ck2n ck2n 0 6f
Cw_ck3p ck3p 0 6f
Cw_ck3n ck3n 0 6f
Xdl0 ck0p ck0n vddh 0 divck_load
Xdl1 ck1p ck1n vddh 0 divck_load
Xdl2 ck2p ck2n vddh 0 divck_load
Xdl3 ck3p ck3n vddh 0 divck_load

* phase buffers, lanes on vddl
Xpb0 ph0p ph0n o0p o0n ib_b0 vddh 0 phbuf
Xpb1 ph1p ph1n o1p o1n ib_b1 vddh 0 phbuf
Xpb2 ph2p ph2n o2p o2n ib_b2 vddh 0 phbuf
Xpb3 ph3p ph3n o3p o3n ib_b3 vddh 0 phbuf
Xpb4 ph4p ph4n o0n o0p ib_b4 vddh 0 phbuf
Xpb5 ph5p ph5n o1n o1p ib_b5 vddh 0 phbuf
Xpb6 ph6p ph6n o2n o2p ib_b6 vddh 0 phbuf
Xpb7 ph7p ph7n o3n o3p ib_b7 vddh 0 phbuf
Xll0 ph0p ph0n vddl 0 lane_rc
Xll1 ph1p ph1n vddl 0 lane_rc
Xll2 ph2p ph2n vddl 0 lane_rc
Xll3 ph3p ph3n vddl 0 lane_rc
Xll4 ph4p ph4n vddl 0 lane_rc
Xll5 ph5p ph5n vddl 0 lane_rc
Xll6 ph6p ph6n vddl 0 lane_rc
Xll7 ph7p ph7n vddl 0 lane_rc

* code lines: a source, 1.2 k and the line's 30 fF route (80 ps 10-90 % edges); set by alter
Vcb5 scb5 0 0
Rcb5 scb5 cb5 1.2k
Ccb5 cb5 0 30f
Vcb4 scb4 0 0
Rcb4 scb4 cb4 1.2k
Ccb4 cb4 0 30f
Vcb3 scb3 0 0
Rcb3 scb3 cb3 1.2k
Ccb3 cb3 0 30f
Vcb2 scb2 0 0
Rcb2 scb2 cb2 1.2k
Ccb2 cb2 0 30f
Vcb1 scb1 0 0
Rcb1 scb1 cb1 1.2k
Ccb1 cb1 0 30f
Vcb0 scb0 0 0
Rcb0 scb0 cb0 1.2k
Ccb0 cb0 0 30f
Vft14 sft14 0 0
Rft14 sft14 ft14 1.2k
Cft14 ft14 0 30f
Vft13 sft13 0 0
Rft13 sft13 ft13 1.2k
Cft13 ft13 0 30f
Vft12 sft12 0 0
Rft12 sft12 ft12 1.2k
Cft12 ft12 0 30f
Vft11 sft11 0 0
Rft11 sft11 ft11 1.2k
Cft11 ft11 0 30f
Vft10 sft10 0 0
Rft10 sft10 ft10 1.2k
Cft10 ft10 0 30f
Vft9 sft9 0 0
Rft9 sft9 ft9 1.2k
Cft9 ft9 0 30f
Vft8 sft8 0 0
Rft8 sft8 ft8 1.2k
Cft8 ft8 0 30f
Vft7 sft7 0 0
Rft7 sft7 ft7 1.2k
Cft7 ft7 0 30f
Vft6 sft6 0 0
Rft6 sft6 ft6 1.2k
Cft6 ft6 0 30f
Vft5 sft5 0 0
Rft5 sft5 ft5 1.2k
Cft5 ft5 0 30f
Vft4 sft4 0 0
Rft4 sft4 ft4 1.2k
Cft4 ft4 0 30f
Vft3 sft3 0 0
Rft3 sft3 ft3 1.2k
Cft3 ft3 0 30f
Vft2 sft2 0 0
Rft2 sft2 ft2 1.2k
Cft2 ft2 0 30f
Vft1 sft1 0 0
Rft1 sft1 ft1 1.2k
Cft1 ft1 0 30f
Vft0 sft0 0 0
Rft0 sft0 ft0 1.2k
Cft0 ft0 0 30f
Vfb6 sfb6 0 0
Rfb6 sfb6 fb6 1.2k
Cfb6 fb6 0 30f
Vfb5 sfb5 0 0
Rfb5 sfb5 fb5 1.2k
Cfb5 fb5 0 30f
Vfb4 sfb4 0 0
Rfb4 sfb4 fb4 1.2k
Cfb4 fb4 0 30f
Vfb3 sfb3 0 0
Rfb3 sfb3 fb3 1.2k
Cfb3 fb3 0 30f
Vfb2 sfb2 0 0
Rfb2 sfb2 fb2 1.2k
Cfb2 fb2 0 30f
Vfb1 sfb1 0 0
Rfb1 sfb1 fb1 1.2k
Cfb1 fb1 0 30f
Vfb0 sfb0 0 0
Rfb0 sfb0 fb0 1.2k
Cfb0 fb0 0 30f

* start-up kick: stage 0 held unbalanced for the operating point, then released
.ic v(o0p)={vddh} v(o0n)={vddh-0.3}
