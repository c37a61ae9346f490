* lane_rc: bench fixture, not IP. A linear stand-in for benches/lane_load.sp (the four lane samplers'
* clock inputs behind their wires) for the closed-loop and DCO tuning benches, where the samplers'
* 104 HBTs would cost more simulation time than the rest of the ring's loads.
* Fitted to lane_load's differential input admittance from an .ac run at tt (inputs at 2.41 V,
* 1 to 5 GHz): 114.6 fF per side, loss 26 uS at 1 GHz rising to 86 uS at 5 GHz. Here: the four wire
* pis' near ends (40 fF), their 20 ohm in parallel (5 ohm), the far ends with the bases (75 fF), and
* a 30 kohm loss to the sampler side. Per side, against the lanes' supply vddl (ac ground).
.subckt lane_rc inp inn vddl vss
Cpa inp vss 40f
Rp  inp bp 5
Cpb bp vss 75f
Rpl bp vddl 30k
Cna inn vss 40f
Rn  inn bn 5
Cnb bn vss 75f
Rnl bn vddl 30k
.ends lane_rc
