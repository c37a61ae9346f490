* bias: HBT bandgap on vddh and the IP's reference currents, each VBG/R with R an rppd, so that every
* CML swing I x R_load (rppd loads) tracks the resistor corner.
*
* Core: a Brokaw pair on a PMOS mirror. q1 and q2 (8 times q1's area, emitter resistor r1) share the
* base node vb; m3 (diode, on q2) and m4 (on q1) compare their collector currents at d. d drives q5,
* whose collector pulls the diode md; mp, a copy of md, feeds vb through r3. The loop settles where
* the two collector currents are equal: I_c = dVbe / r1 (PTAT) and vb = Vbe(q1) + 2 I_c r2 = VBG,
* flat in temperature. mp (4 units) then carries VBG / r3 = 100 uA, md 25 uA, and each output, n
* copies of md on the filtered gate line g, sources n x 25 uA = n x VBG / (4 r3) from vddh.
* The inverting stage q5 is there for a reason: with the mirror's output driving mp directly, a high
* vb saturates q1 and q2 and the loop can latch with vb near 1.7 V (a second operating point);
* through q5, a high vb pulls d down and turns mp off, so the bandgap is the only operating point
* besides zero, which the start-up removes.
* Start-up: sd1 copies q2's current against the weak sink sd2; while the core runs below 8 to 35%
* of its current, sn stays low and su3 injects 28 to 63 uA into d, which turns on q5, md and mp.
* Once the core runs, sn sits near vddh and su3 is off (no leakage path into the core).
* Outputs are single long-channel thick-oxide PMOS: at L = 4 um the current moves at most 0.2% for
* pins from 0.6 to 1.4 V, so no cascode is needed and the MOS count stays low.
* vdd is not used: the block runs from vddh with thick-oxide devices and HBTs only.
* Every MOS is one finger: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).
.subckt bias ib_dco ib_div ib_pd ib_divbuf0 ib_divbuf1 ib_divbuf2 ib_divbuf3
+ ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6 ib_buf7 vddh vdd vss

* ---- bandgap core ----
* m3/m4: 2 x 32u/4u at 40 uA (the unit's density) keeps q2's collector a at 1.22 V or more at ss_hot,
* above vb (1.05 V); L = 4 um for matching (it sets the PTAT balance) and low flicker.
xm3 a a vddh vddh sg13_hv_pmos w=32u l=4u as=10.88p ad=10.88p ps=64.68u pd=64.68u m=2
xm4 d a vddh vddh sg13_hv_pmos w=32u l=4u as=10.88p ad=10.88p ps=64.68u pd=64.68u m=2
* q1 : q2 = 1 : 8 (2 and 16 parallel units for an exact ratio): dVbe = VT ln 8 = 54 mV at 27 C.
* 40 uA a side (not 20): halves the core's share of the output noise power for 0.1 mW.
xq1 d vb ve vss npn13G2 Nx=1 m=2
xq2 a vb e2 vss npn13G2 Nx=1 m=16
* r1 = 1.39 kohm: I_c = dVbe / r1 = 40 uA a side at 27 C.
xr1 e2 ve vss rppd w=2u l=10.5u
* r2 = 3.72 kohm: 2 I_c r2 = 0.30 V of PTAT on Vbe(q1) makes vb flat (1.041 V, within 1.1 mV over
* -40 to 125 C at tt).
xr2 ve vss vss rppd w=2u l=28.5u
* q5 + r5 = 27.8 kohm: 25 uA at d = Vbe + 0.7 V, which puts d within 0.13 V of a at every corner,
* so m4 works at m3's Vsd; the degeneration makes q5 a quiet, defined transconductance.
xq5 g0 d e5 vss npn13G2 Nx=1
xr5 e5 vss vss rppd w=1u l=108u
* md: the 25 uA unit, 40u/4u, like every output device. mp: 4 units (100 uA), so that its own noise,
* which the loop copies onto g0, reaches ib_dco at half the level of a single unit; its Vsd (1.45 V)
* is near the outputs' (1.1 to 1.9 V).
xmd g0 g0 vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmp vb g0 vddh vddh sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u m=4
* r3 = 10.4 kohm: VBG / r3 = 100 uA = 4 units; the same rppd as the blocks' loads.
xr3 vb vss vss rppd w=1u l=40.3u
* cc = 1 pF: the loop's dominant pole at d (unity gain 12 to 24 MHz, phase margin 69 degrees or more).
xcc d vss cap_cmim w=26u l=26u

* ---- output gate filter ----
* rf = 9.8 kohm with the outputs' gates (10.8 pF): a 1.5 MHz pole on g that cuts the core's noise
* above the loop band; a larger rf adds more thermal noise below the pole than it removes above.
xrf g0 g vss rppd w=0.5u l=19u

* ---- start-up ----
* sd1: 12u/4u, 3/8 of one m3 unit, could source 7.5 uA at tt (5.8 uA at ff_cold, where I_c is lowest)
* against sd2's 0.8 to 2 uA: sn rises once I_c passes 8 to 35% of its value at that corner.
xsd1 sn a vddh vddh sg13_hv_pmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* sd2: 0.3u/40u weak sink, 0.8 to 2 uA over the corners (3 uW in operation).
xsd2 sn vddh vss vss sg13_hv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* su3: 28 to 63 uA into d while sn is low (d reaches q5's threshold within about 0.05 us); off in
* operation (Vsg under 0.05 V).
xsu3 d sn vddh vddh sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- outputs: copies of md (40u/4u per 25 uA), m = current / 25 uA ----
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
