* sprigclk reference receiver (refbuf)
*
* ref_in (100 MHz from a 50 ohm source, 0 to 0.4 V at the terminated pin) -> ref_ck, CMOS 0 to vdd,
* rising with ref_in.
*
*   ref_in -- 50 ohm rppd to vss
*          -- 1 pF MIM -- a -- inv1 -- inv2 -- inv3 -- inv4 -- ref_ck
*                         |
*                 5 kohm rppd
*                         |
*                        vb -- self-biased replica of inv1 (input tied to output), 150 fF MIM
*
* The replica, a copy of inv1's unit with its input on its output, sits at inv1's switching point;
* 5 kohm brings that point to inv1's input, so the AC-coupled swing (+-0.2 V) is centred on inv1's
* threshold at every corner and the duty cycle stays at 50%. Feedback from inv1's own output (the
* textbook resistive self-bias) was tried first: with the output saturated at the rails the bias
* servoes the duty cycle through Rf x Cc, which had to be 200 ns or more to keep the droop within a
* half period small, and the delay was still moving 1.5 ps a cycle 190 ns after start. The replica
* separates the two: the droop decays towards the threshold, not towards a rail, so 5 ns
* (5 kohm x 1 pF) is enough: by the 10th edge (100 ns) the delay is within 0.01 ps of its final value.
* Power is the replica's crowbar current (about 15 uA) and the switching of 30 fF: 0.04 mW at tt.
* Every MOS is one finger: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).
.subckt refbuf ref_ck ref_in vdd vss
* termination: 50 ohm rppd (10u wide: 260 ohm/sq x 1.65/10 = 43 ohm, plus 7 ohm of heads).
Xrt ref_in vss vss rppd w=10u l=1.65u
* coupling: 1 pF MIM; with the 5 kohm bias resistor the high-pass corner is 32 MHz and each half
* period droops to about 37% of the step, still 0.1 V past the threshold before the next edge.
Xcc ref_in a cap_cmim w=25.8u l=25.8u
Xrb vb a vss rppd w=1u l=19.07u
* replica: inv1's unit (1u / 1.4u, L = 0.13u; the pMOS is 1.4 times wider for the mobility ratio,
* so the threshold is near vdd/2), input tied to output. 150 fF MIM keeps vb quiet.
Xnr vb vb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpr vb vb vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
Xcb vb vss cap_cmim w=10u l=10u
* inv1: two replica units (m=2): gain about 10 around the threshold, so +-0.2 V at a gives a
* near-rail output; the unit ratio keeps its threshold equal to the replica's.
Xn1 x1 a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2
Xp1 x1 a vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u m=2
* inv2 to inv4: taper x2 per stage up to the output.
Xn2 x2 x1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp2 x2 x1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
Xn3 x3 x2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp3 x3 x2 vdd vdd sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u
* inv4 drives the logic's clock root and route (about 20 fF) and the detector (2.4 fF) with a
* 20-80% rise near 30 ps at tt, about the DTC's output edge, so the detector's two converters see
* similar slopes.
Xn4 ref_ck x3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp4 ref_ck x3 vdd vdd sg13_lv_pmos w=5.6u l=0.13u as=1.904p ad=1.904p ps=11.88u pd=11.88u
.ends refbuf
