* bias: HBT bandgap and the blocks' reference currents, VBG/R on rppd

.subckt bias ib_dco ib_div ib_pd ib_divbuf0 ib_divbuf1 ib_divbuf2 ib_divbuf3
+ ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6 ib_buf7 vddh vdd vss

* core
* m3/m4 2 x 32u/4u at 40 uA: q2's collector stays at 1.22 V or more at ss_hot, above vb;
* L = 4 um for matching (it sets the PTAT balance) and low flicker
xm3 a a vddh vddh sg13_hv_pmos w=32u l=4u as=10.88p ad=10.88p ps=64.68u pd=64.68u m=2
xm4 d a vddh vddh sg13_hv_pmos w=32u l=4u as=10.88p ad=10.88p ps=64.68u pd=64.68u m=2
* q1 : q2 = 2 : 16 units, dVbe = VT ln 8; 40 uA a side halves the core's noise share for 0.1 mW
xq1 d vb ve vss npn13G2 Nx=1 m=2
xq2 a vb e2 vss npn13G2 Nx=1 m=16
* r1 = 1.39 k: 40 uA a side at 27 C
xr1 e2 ve vss rppd w=2u l=10.5u
* r2 = 3.72 k: 0.30 V of PTAT on Vbe(q1) makes vb flat, 1.041 V within 1.1 mV over -40 to 125 C
xr2 ve vss vss rppd w=2u l=28.5u

* q5 inverts: with the mirror driving mp directly, a high vb latched the loop near 1.7 V
* 27.8 k: 25 uA at d = Vbe + 0.7 V, within 0.13 V of a, so m4 works at m3's Vsd, and a quiet,
* defined transconductance
xq5 g0 d e5 vss npn13G2 Nx=1
xr5 e5 vss vss rppd w=1u l=108u

* md, the 25 uA unit (40u/4u, as every output); mp 4 units (100 uA), so its noise
* reaches ib_dco at half a unit's level, and its Vsd (1.45 V) is near the outputs'
xmd g0 g0 vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmp vb g0 vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u m=4
* r3 = 10.4 k: VBG / r3 = 100 uA, the same rppd as the blocks' loads
xr3 vb vss vss rppd w=1u l=40.3u
* 1 pF: the loop's dominant pole (unity gain 12 to 24 MHz, 69 degrees or more)
xcc d vss cap_cmim w=26u l=26u

* gate filter: 9.8 k with 10.8 pF of gates, 1.5 MHz; a larger rf adds more noise below
* the pole than it cuts above
xrf g0 g vss rppd w=0.5u l=19u

* start-up: sd1, 3/8 of an m3 unit, against sd2's 0.8 to 2 uA; sn rises once the core
* passes 8 to 35% of its current
xsd1 sn a vddh vddh sg13_hv_pmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* sd2, 0.3u/40u: 3 uW in operation
xsd2 sn vddh vss vss sg13_hv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* su3 injects 28 to 63 uA into d while sn is low; off in operation (Vsg under 0.05 V)
xsu3 d sn vddh vddh sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* outputs, copies of md, m = current / 25 uA; at L = 4 um the current moves 0.2% at most
* for pins from 0.6 to 1.4 V, so no cascode
xo_dco ib_dco g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u m=4
xo_div ib_div g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u m=2
xo_pd ib_pd g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u m=2
xo_db0 ib_divbuf0 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_db1 ib_divbuf1 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_db2 ib_divbuf2 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_db3 ib_divbuf3 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_b0 ib_buf0 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_b1 ib_buf1 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_b2 ib_buf2 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_b3 ib_buf3 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_b4 ib_buf4 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_b5 ib_buf5 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_b6 ib_buf6 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xo_b7 ib_buf7 g vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
.ends bias
