* refbuf: reference receiver, AC-coupled CMOS with a replica bias

.subckt refbuf ref_ck ref_in vdd vss
* termination, 50 ohm: 10u wide, 43 ohm and 7 ohm of heads
Xrt ref_in vss vss rppd w=10u l=1.65u

* 1 pF coupling: with the 5 k bias resistor a 32 MHz corner; a half period droops to
* 37% of the step, still 0.1 V past the threshold
Xcc ref_in a cap_cmim w=25.8u l=25.8u
Xrb vb a vss rppd w=1u l=19.07u

* replica of inv1's unit (pMOS 1.4x for the mobility ratio), input on output: its switching
* point biases a through 5 k, so the swing is centred on inv1's threshold at every corner
* self-bias from inv1's own output servoed the duty and needed 200 ns of RC
Xnr vb vb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpr vb vb vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
* 150 fF keeps vb quiet
Xcb vb vss cap_cmim w=10u l=10u

* inv1, two replica units (the replica's threshold): gain about 10, near rail from +-0.2 V
Xn1 x1 a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2
Xp1 x1 a vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u m=2

* taper x2 a stage
Xn2 x2 x1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp2 x2 x1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
Xn3 x3 x2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp3 x3 x2 vdd vdd sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u

* inv4: clock root and route (20 fF) and the detector, a 30 ps rise at tt like the DTC's edge
Xn4 ref_ck x3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp4 ref_ck x3 vdd vdd sg13_lv_pmos w=5.6u l=0.13u as=1.904p ad=1.904p ps=11.88u pd=11.88u
.ends refbuf
