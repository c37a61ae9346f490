# Design failures met, with cause and fix

One line or two each, by block, in the order met. Figures are from the schematic unless marked.

## Loop bench and behavioural stand-ins
- **Behavioural divider 30x slow.** Cause: an XSPICE latch (adc_bridge, d_dff, dac_bridge) in the
  divider's own feedback path cost about 30 Newton iterations a time step. Fix: an analog master-slave
  latch of N in benches/behav/div.sp; the same 30 ns deck went from 50 s to under 1 s.
- **Stand-in phase integrators started at 3e12 V.** Cause: in the operating point the integrating
  capacitor is open, so the frequency current ran through the 1 Tohm leak. Fix: the current is zero in the
  operating point (`time > 0 ?`), and the phase starts from 0.
- **`.ic` with a parameter expression** is a syntax error in ngspice. Fix: the bench writes the corner's
  vddh as a number.
- **`meas ... when v(a,b)=0`** found no vector. Fix: a `let` of the difference first.
- **First active cycle one early.** Cause: Icarus sees the wrapper's clock wire settle at time 0 as a
  rising edge, so the logic left reset one reference cycle sooner than counted; the run started 3.5 ps
  short of its 50 ps (the first 32x kick). Fix: the wrapper counts edges after time 0 only.
- **Operating point failed with the transistor bias, phase buffers and DTC together** (each pair alone
  converged). Cause: nodes that only a switched-off MOS reaches. Fix: `rshunt=1e12` in the loop decks
  (a 1 Tohm shunt on every node, far below any device's conductance).
- **No operating point for the whole top**, though every block converges alone: Newton, gmin stepping,
  source stepping and ngspice's transient operating point all fail (NaN in the npn13G2 thermal nodes,
  reported at the bandgap's q1); nodesets from the parts did not help, nor did `uic` from zero. Fix: the
  loop bench solves three parts apart (ring with buffers; DTC, detector and reference receiver; divider
  behind its clock buffer, settled by a 15 ns supply ramp because the divider's latches and TSPC nodes
  have no operating point ngspice finds) and starts the whole top from their node voltages as `.ic`.
- **A settling run took 5 minutes for 15 ns.** Cause: with a start time near the stop time, ngspice's
  default maximum step is (stop - start)/50 = 0.4 ps. Fix: an explicit 10 ps maximum step.
- **A stand-in's breakpoint stalled the step control** ("timestep too small" at a reference pulse corner,
  only with the transistor DTC beside the behavioural divider). Fix: none needed once the divider and
  reference receiver were transistors; kept as a note.
- **The whole transistor loop costs 3.4 ms per Newton iteration** (about 3.8 s per ns of a 2.875 GHz
  ring at tt): the DCO (151 MOS) and the divider (128 npn13G2, 58 MOS, 72 rppd) take 1.6 ms each. The
  lanes' samplers (104 npn13G2) would have added 0.6 s per ns: the loop bench loads the phase buffers
  with lane_rc, a linear fit of lane_load's input admittance (benches/lane_rc.sp), as the DCO tuning
  benches later did too, while the other block benches keep lane_load. reltol 1e-3 against 1e-4 moved the DTC output edges by 0.6 ps over 15 ns and saved 10%
  of the iterations; a 7 ps maximum step against 5 ps moved them by 9 ps (the trapezoidal rule's
  frequency error), so presets and loop runs share one step.
- **The stand-in's phase jump made the model disagree.** With the loop bench's jump (+19.3 fs a fine
  code at tt, ahead as the code rises) added to the model's DCO in a trial on the state of the tt run in
  doc/benches.md, the model's first lead came at cycle 5, one before the transistor run's, and the
  difference reached 8.0 ps (47% of the 17.1 ps step) against 1.7 ps without it. Cause: the jump is
  fitted on one 511-code step across four lines, and its sign does not follow the step. In a trial ring
  deck at tt (the bench's `ring_run` with the divider, band 33, each code 6 ns) binary steps of +49,
  -49, +17 and -17 codes jumped -2.1, -1.8, -0.05 and -0.30 ps, and line steps of +511 and -511 codes
  +7.6 and +6.8 ps. Fix: the model's DCO keeps no jump, as in bench model's files, and the stand-in
  keeps its own.

## Swap sequence (behavioural loop to transistors)
The loop bench of the first landing was run at tt with the stand-ins of that landing for the blocks
named, the rest transistors, the DCO presets given to the run (band 25, fine 1132 of the stand-in) where
the DCO was a stand-in. Figures: peak phase error over the last 40 of 96 cycles, and the cycle from
which it stays within 15 ps. Schematic, noiseless. Those stand-ins and the `make behav-loop` target
were retired with the two-run form; the table is kept as the record of the swap.

| stand-ins | result |
|---|---|
| all eight blocks (`make behav-loop`) | locked: 5.59 ps, settled from cycle 32 |
| DCO and divider (bias, buffers, DTC, detector, receiver on transistors) | locked: 8.80 ps, from cycle 34 (35 min) |
| DCO only | locked: 13.02 ps, from cycle 39 (76 min) |
| none | did not lock before the fix below (DCO 18.4 MHz below its preset); after it, the sign-off run (README) |

## Bias (circuits/bias.sp)
- **Second operating point in the first core** (vb near 1.70 V, outputs 1.9x): the mirror output drove the
  bandgap-node PMOS directly. Fix: an inverting npn stage into a diode PMOS, so a high node turns the
  feed off; one crossing at every corner.
- **Start-up stalled at ff_cold** for 4 us: release was set by an hv NMOS threshold below the HBT turn-on
  at -40 C. Fix: release on the core's own current, inject at the mirror output.
- **q2 near saturation at ss_hot** (collector 0.98 V under a 1.047 V node): Fix: 32u/4u mirror devices.
- **Gate filter added noise** (51 kohm: +9 pA/sqrt(Hz) into ib_dco). Fix: 9.8 kohm, 1.5 MHz pole.
- **Simulator traps:** a `.dc` after a `.tran` in one run gives wrong npn13G2 currents (fix: `reset`
  first); an operating point with one cell unpowered beside a powered one fails at ff_cold (fix: supplies
  as `dc {vddh} pwl(...)`); `gt` is an operator in the control language (fix: another node name).

## Phase buffer (circuits/phbuf.sp)
- **Slow rising edge** (55 ps at tt): a full-size tail put 50 fF on the pair's emitter node. Fix: an Nx=4
  tail with the current ratio set by resistors.
- **Tail at 0.35 mA instead of 0.65 mA:** the Vbe difference of the denser tail was taken with the wrong
  sign. Fix: 38 resistor units, not 19.
- **0.1 V ripple at twice the clock on ib** coupled from the emitter node. Fix: 2.2 kohm / 150 fF filter.
- **Tail Vce 1.59 V at ff_cold**, at the model's limit. Fix: 163 ohm in the tail collector.
- **Tail at 1.61 V at ss with vddh 2.625 V and 125 C** (bench stress; 1.58 V at ff there): 163 ohm drops
  0.1 V. Fix: 306 ohm (0.2 V), 1.53 V there and 1.50 V at ff, with the tail's Vcb 0.33 V at ff_cold.
- **Bench:** `or` and `if` are control-language keywords (renamed); a shared start time paired one edge's
  20% crossing with another's 80% (each 80% search now starts at its own 20% crossing).
- **Bench driven harder than the ring drives it:** the fixture gave 0.4 V a side at 2.875 GHz, where the
  ring gives 0.354 V at tt. Fix: the buffer under test sits on the DCO's stage 1 with the ring's other
  loads. Edge 44.99 to 46.55 ps, delay 20.81 to 22.56 ps, input 5.75 to 6.16 fF at tt (doc/benches.md).

## Loop logic (rtl/)
- **Icarus warnings** on constant part-selects in `always_comb`. Fix: continuous assigns, casts or a
  generate loop; tests/rtl/run.sh fails a bench on any compile warning.
- **dtc_ctrl rounding overflow** at G = 4095, r near 1 (found by reading the code). Fix: a 29th bit in the
  rounding add; the saturation sweep checks it.
- **Latch check missed a latch:** Yosys's read_slang builds a self-feeding multiplexer, not a latch cell,
  from an incomplete `always_comb`. Fix: run.sh also runs `check -assert` (no logic loop).
- **Bench faults:** the gear-rule test skipped the first run edge, the loop model counted the start offset
  twice, the error log overran its array, signed and unsigned compares were mixed. All fixed.
- **The planted code slip stopped applying.** CI on a clean clone of 34cfb49 ended SIGNOFF FAIL with
  the fault dtc_code_slip in error: its patch named lines of dtc_ctrl that the gain work had rewritten.
  Fix: the patch made again on the new dtc_ctrl, the same one-cycle register on the residue before the
  code; on a copy it fails tb_sprig_core (66 failures, held words 335 to 359 ps peak to peak) and
  tb_dtc_ctrl.

## Divider (circuits/div.sp)
- **No DC operating point at full supplies:** ngspice does not solve the latches and TSPC floating nodes.
  Fix: the divider's benches ramp its supplies from 0 in 2 ns (ramping the divider alone failed at
  ff_cold, where divbuf then forward-biased the input followers); the loop bench settles it the same way.
- **Modulus path too slow:** cell 3 took M of cell 4 through the CMOS path within one cell-3 period;
  N = 24 at 6 GHz tt. Fix: F of cell 4 held in a CML latch clocked by F3 (a whole ck8 period).
- **div_out edge moved 7 ps with p:** switched tails disturbed the shared ib mirror line. Fix: vddh
  dividers with thick-oxide switches, 1 pF on ib, a tailed comparator; 0.29 ps now.
- **LV gates could see about 2 V while the bias is off.** Fix: a resistive level shift (at most 1.23 V).
- **1 um thick-oxide switch saturated at ss_hot.** Fix: 4 um (2 um for the p dividers).
- **Cell 3 at 50 uA too slow at ss_hot, 6 GHz.** Fix: 100 uA.
- **First cut had 99 MOS (1.5 ms per Newton iteration).** Fix: latches instead of TSPC retiming, 58 MOS.
- **No known state to start from** (review S4): the cells had no reset, so the first divided edge after
  the band search came at any phase. A reset through a cell's master alone does not hold cells 2 to 4,
  whose clock (F of the cell before) stops in reset with their slaves holding whatever they held. Fix:
  cell 1 is cleared through a third input of its F master from a reset retimed on the input clock,
  cells 2 and 3 by a device on each slave's tail that takes its current and pulls q low whatever the
  clock, cell 4 by pull-ups on its two TSPC outputs (its clock is low in reset). Cells 2 and 3 are
  released first (a vddh divider, about 0.3 ns), cell 1 about 1 ns later (150 fF on its level-A reset),
  so F1's first rising edge finds them running. Settled at 0.8 vddh in reset, that device's line keeps
  the slaves' tails under 1.6 V of Vce.
- **The first periods after a release are about 1.2 ps short** (div_timing at tt: 27.9961 and 27.9967
  input cycles against 0.2 ps later on). The first edges after a release run from rest; noted, not
  changed, since the loop acquires for many cycles after a release.
- **Bench: the second pair of releases repeated the first pair's phases** (160 ns was 402.5 input periods
  after 20 ns, and a half period more was added), and `xdiv$c.rs1` read `$c.rs1` as one variable, so no
  releasing edge was found. Fix: 160 ns and 160.087 ns, and the differences taken as vectors first.
- **HBTs over 1.6 V at vddh 2.625 V and 125 C** (bench stress, ff_cold there): the vref device at 2.30 V
  with its base current reversed (-1.99 uA into the ib line that sets every tail; -0.53, -0.64 and
  -0.58 uA at tt, ss_hot and ff_cold), the followers' sinks at 1.85 V and the swallow gates' p-side
  device at 1.69 V while off. Cause: the vref device's collector sat at vref over an emitter at 0.15 V,
  where its avalanche current outgrew its base current; the sinks' collectors sat at level B; an off
  p-side device holds vddh less the tail node that the other side's base sets, and a collector resistor
  drops nothing without current. Fix: 21 k in the vref device's collector (1.33 V, base current
  +0.039 uA), 7.5 k in each sink's collector (1.49 V) and a cascode on vref over the p-side device
  (1.09 V, the cascode 0.54 V). A first 18 k left the vref device's base current at +0.003 uA there,
  and a first 6 k left the sinks at 1.59 V at ss with vddh 2.625 V and 125 C (1.52 V with 7.5 k).
- **Slave reset devices of cells 2 and 3 at 1.72 V at tt and 1.87 V at ff_cold** (bench stress, -40 C
  and 27 C): off, each holds level A's high over the tail node, two Vbe, which shrink at 125 C (1.50 V
  at 2.625 V). Noted, not changed: the rule binds at 125 C, and a cascode on vref would forward-bias
  the device's collector junction by 0.45 V in reset.

## DTC (circuits/dtc.sp)
- **Switch above the resistor:** body effect took half the gate drive; high codes never tripped. Fix:
  resistor on top, switch source on vss.
- **Table with 1 ps resolution:** meas keeps 7 digits, t_out - t_in at 1 us lost the picoseconds. Fix:
  one trig/targ meas per edge.
- **"Timestep too small" at code changes** from coincident code edges. Fix: bit k skewed by k x 1 ps in the
  bench's code sources, reltol 1e-4.
- **False INL of 0.7 to 1.1 ps** at a 20 ps maximum step (numerical). Fix: 10 ps, checked against 5 ps.
- **Comparator bent the code curve by 1 to 2 ps.** Fix: Wp < Wn, fan-out 6.
- **Restore pMOS too small** (ns 0.3 mV short at code 255). Fix: 6 um.
- **NQS lag bowed the curve 0.4 ps** with a 0.4u/0.5u unit. Fix: 0.6u/0.35u unit (0.1 ps).

## Reference receiver and detector (circuits/refbuf.sp, circuits/bbpd.sp)
- **Resistive self-bias of the first inverter drifted 1.5 ps a cycle** at 190 ns. Fix: a replica-inverter
  bias through 5 kohm, settled by 100 ns.
- **bb came 1.04 ns after the edge:** a 36 kohm level shift into gate capacitance. Fix: two emitter-follower
  stages.
- **Converter delay depended on how long the pin had been low** (15 ps): the off cascode's emitter floated.
  Fix: 5 uA keep-alive sinks.
- **+10 ps offset:** the master's track RC delayed the data. Fix: data straight to the master, the clock
  path carries a copy of the track stage.
- **8 ps offset spread over the corners.** Fix: 100 uA followers, 0.2 V latch swing, an RC trim (5.1 ps).
- **"Timestep too small" at a pulse breakpoint with a 2 ps maximum step.** Fix: 2.5 ps.
- **NaN at 125 C from HBT self-heating.** Fix: `selft=0` on the detector's HBTs (at its currents the rise
  is about 1 K).
- **No operating point at ss_hot with refbuf, bbpd, bias and DTC in one deck.** Fix: the benches carry
  `optran 1 1 1 1n 3u 1u` as the last fallback (a shorter one found the bias in its zero state).
- **Power 2.02 mW at tt:** a Vbe term's sign in the small mirrors. Fix: resized, 1.83 mW.
- **Lead window was the divider's duty** (review L3): the master sampled the level of dtc_out, which is
  high for one ck8 period, so a slipping loop read lag 55 to 73% of the time. Fix: the master samples a
  NAND-latch flag that dtc_out's rising edge sets and a pulse from ref_ck's falling edge clears; the
  reference path carries the same flag (review P5), so the two set paths cancel.
- **Lead window 4.84 ns, 49% leads** (first cut, bbpd_lead at tt): the clearing pulse came from the ref
  flag's own chain and ended one stage (about 150 ps) after the set pulse would have, and a set and a
  clear that overlap end in the state of the later end. Fix: the clearing pulse is made by a copy of
  the set-pulse circuit behind one fast inverter on ref_ck, so both ends are three equal stages after
  their edges: window 0.04 to 4.94 ns against a 5.00 ns ref_ck high time, 50% leads.
- **Offset 1.5 ps low with the flags** (R5: -1.52 ps at tt, -4.60 at ss_hot, +1.49 at ff_cold, against
  -0.50, -2.6 and +2.5 before them): within 5 ps, but ss_hot keeps only 0.4 ps of margin. The trim
  capacitor on converter D, sized before the flags, was not re-centred; open.
- **"Timestep too small" at a reference ramp** in the lead bench with a 10 ps maximum step (65.5 ns, at
  the start of a falling ramp of the source). Fix: 5 ps.
- **Detector HBTs over 1.6 V at vddh 2.625 V and 125 C** (bench stress, ff_cold there): the followers'
  sinks at 1.77 to 1.83 V, the clock buffer's tail at 1.78 V and the off cascodes at 1.70 to 1.74 V.
  Cause: the sinks' collectors sit at the followers' outputs; the cascode bases, two Vbe and 0.22 V,
  put the cascode emitters at 0.83 V at 125 C against 1.15 V at -40 C. Fix: collector resistors of
  0.3 V on the sinks and the tail (1.48 to 1.50 V), and 0.35 of vddh's rest above the two Vbe on the
  cascode bases, so the emitters hold 0.91 to 1.28 V over the corners and the cascodes 1.56 V. A first
  0.38 brought the nMOS drains to 1.315 V at ff_cold, against the LV devices' 1.32 V. The zero moved by
  +1.0 ps at every corner with it: -0.52, -3.60 and +2.49 ps at tt, ss_hot and ff_cold (bbpd_r5), so
  ss_hot now keeps 1.4 ps of margin.
- **The second CML-to-CMOS followers at 1.74 V at tt and 1.90 V at ff_cold** (collectors on vddh over
  the nMOS gates). Noted, not changed: 1.49 V at 125 C, where the rule binds, and a collector resistor
  on a follower would need a bypass MIM against its edge currents.
- **The CML-to-CMOS nMOS gates at 1.45 V at vddh 2.625 V and 125 C** (bench stress), over the LV
  devices' 1.32 V: two Vbe below the slave's high level, and Vbe is small there. Open: no corner
  combines that supply and temperature, so the detector benches do not see it.

## DCO (circuits/dco.sp) and divider buffer (circuits/divbuf.sp)
- **Tails starved 20% at ss_hot:** a 5 kohm filter on the tail mirror line dropped 50 mV of the tails'
  base current where beta falls to 340. Fix: 1.0 kohm with 942 fF (170 MHz), 4 mV drop.
- **Band drifted for microseconds after a change:** the MIM nodes of a band cell switched off floated.
  Fix: two small NMOS held at vxb in subthreshold on each node (about 0.2 Mohm a unit), which recover an
  off node in 1 to 3 ns; a resistor of that value would have loaded the node with ten times its capacitance.
- **Fine binary bits 2% heavy a unit, 63 to 64 step half an LSB:** one inverter drove up to eight units,
  so the small bits saw a different AC ground and edge. Fix: one 0.15/0.3 um inverter per unit and a MIM
  on every unit's channel node, so every element sees the same ground and edge.
- **A symmetric ring rests at its DC point** in ngspice. Fix: every bench starts the ring with an `.ic`
  on stage 0 (o0p at vddh, o0n 0.3 V below); the loop bench carries it into its initial conditions.
- **Top band 2.73 GHz at ss_hot with 20 fF of wiring a ring node** (the landed ring reached 3.13 GHz
  only without it). Cause: the fine bank's attenuation nodes carried a 37 fF MIM to vss each, so every
  ring node held about 50 fF of fixed fine-bank load; the tails' 0.84 mA into 393 ohm left no speed to
  spare. Fix: the attenuation node without its MIM to vss (19 fF coupling, about 10 fF a node), 1.27 mA
  tails into 379 ohm, 2.4 fF band MIMs; with 25 fF of wiring inside the block the bands span 1.72 to
  3.36 GHz at ss_hot and 2.63 to 4.95 GHz at ff_cold (bench dco_tune).
- **vdd pushing -48 MHz/V at the 2.875 GHz band** (bench dco_tune, tt; -36 to -45 at ss_hot and
  ff_cold) with the code drivers on a filtered vdd rail. Cause: an on band switch's channel capacitance
  follows its gate level, the band inverters' supply; the fine units add only about -2 MHz/V (the
  same band with its inverters on an ideal 1.2 V source). Fix: the band inverters on vg, 0.48 vddh
  filtered at 0.5 MHz, so the band gates follow the ring's own supply; the fine drivers stay on the rail
  filtered from vdd at 8 MHz.

- **L(1 MHz) over its budget** (-91.5, -90 and -92 dBc/Hz at tt, ss_hot and ff_cold; the landed ring
  read -84.45, -81.84 and -87.06 from bench noise with the bias line's slow term). Attempts, each an
  estimate from the schematic's `.noise` and ISF, L(1 MHz) at tt:
  1. tails 20% stronger at the same loads: -89.1 dBc/Hz from the white term at f0 alone (32 points,
     before the slow term existed), 12.2 mW.
  2. the range repair (379 ohm loads, 1.27 mA tails with 0.46 V of degeneration, lighter fine-bank
     load): white term -90.1 at tt, -88.0 at ss_hot, -92.1 at ff_cold, 12.8 mW.
  3. tail degeneration raised to 0.68 V: white term -90.4 at tt and -88.1 at ss_hot, but -87.64 with the
     bias line's slow term (bench noise), which then led at -91.0.
  4. the tail mirror line filtered at 160 kHz behind a follower, degeneration back to 0.43 V for the
     bias block's output headroom: -89.96, -88.29 and -91.28 at tt, ss_hot and ff_cold (bench noise,
     16 and 32 points within 0.02 dB), 12.8 mW at tt.
  Left: the pairs' collector shot noise at the crossings (-92.7 at tt), the loads (-95.5), the tails
  (-99.3) and the bias line (-103.8), all but the last fixed by the ring's power and swing, which the
  13 mW budget and the RC-limited amplitude (0.36 V) hold. Pending with that breakdown.
- **The mirror line's 1/f noise rose with its filter** (1/f^3 corner 33, 194 and 18 kHz at tt, ss_hot
  and ff_cold, bench model at commit 162d5e4, against 7, 13 and 5 kHz for the landed ring). Cause: the
  follower's base current now passes the filter's 100 kohm, and its emitter resistor is rhigh with 42
  uA through it, both 1/f sources on tb, where 1 mV moves the ring about 2 MHz. Fix: the follower
  Nx=4 with its matching diode, its emitter resistor in rppd, and the filter 50 k with 20 pF: 1/f^3
  corner 17.7 kHz at tt and 32 kHz at ss_hot (bench noise on commit 22a4904's netlist), L(1 MHz)
  -90.07 and -88.60 dBc/Hz.

- **Bandwidth 1.95 MHz at ss_hot** (word 28 + 2^-10, under the 2 MHz row) and 3.26 MHz at tt (word
  28.0) with the new fine bank (bench model at commit 162d5e4, model on the schematic's parameters).
  Cause: without its MIM to vss an attenuation node's total capacitance moves 1.55x as its units go
  out, so the fine step grows 1.6x across a node, and the loop-gain calibration, which reads the
  detector's gain through the DTC, cannot see the local step at the word's code. Fix: the calibration's
  target 1.5% higher (KT 1504, f_u 2.03 MHz), set against the spread at all three corners: 2.08 to
  3.37, 2.61 to 3.30 and 2.31 to 3.70 MHz over the words at tt, ss_hot and ff_cold (`sprigmodel FILE
  --seed 1` on bench model's files of commit 22a4904). KT 1482 left 2.008 MHz at tt, 1526 reached
  3.94 MHz at ff_cold, and 1571 and 1660 reached 4.07 and 4.86 MHz at tt: a word's bandwidth moves by up
  to 17% for 3% of target. Open: a linear fine node, or a gain scaled by the local step, would narrow
  the spread; the margin is 4% at the low end and 7.5% at the top.
- **Divider buffer's tail at 1.75 V at vddh 2.625 V and 125 C** (bench stress): its collector sits on the
  pair's emitter node. Fix: 1.3 k in the tail's collector (0.33 V), 1.46 V.

- **No operating point for the loop bench's timing part at ss_hot** after the detector's collector
  resistors (CI on a clean clone of 4003612: bench loop and bench model at ss_hot, "transient op failed"
  at the detector's bias diode). The detector with either its clock-buffer tail resistor or its sink
  resistors shorted converged, so the circuit has a solution that stepping does not reach. Fix: when
  stepping fails, the part's operating point is taken again with a gmin of 1e-9 to 3e-11 S, the first
  that solves (the decks' values depend on the DTC code); it only starts the runs that follow.
- **Settling fit on its grid's edge at ff_cold** (tau 10 ps, the same CI run): with the stiff fine
  rail the ring settles within a few ps of a code change. Fix: the fit's tau grid reaches down to 1 ps.
- **Bench stress: no first time point at ff_cold with the DCO on the full supplies** while the other
  blocks ramp (ngspice: "Timestep too small; initial timepoint: trouble with xdco.xs0.xqt"). The DCO
  must start on the full supplies because its mirror-line filter takes about 1 us from a ramp. Cause:
  the ring's nodes (about 2.4 V) forward-biased the unpowered buffers' base-collector junctions; at the
  operating point vrh's source sank 16 mA at 0 V, the ring's nodes sat at 1.32 V and its tails were
  saturated (Vce 0.05 V), and the first time step failed at a tail. Tried without success: gear, a kick
  current, a 20 ns ramp, the buffers on the full supplies (vrh then sank 2.9 mA into the unpowered
  divider, trouble at xdb0.xq1), tstep 2p, optran, .ic on the ring's nodes, itl4=500, reltol 1e-3,
  selft=0 on all HBTs (a diagnostic only), gmin 1e-11, and every block on the full supplies with optran
  (no operating point, trouble at xbias.xq1). Fix: the buffers take the ring's nodes through switches
  (1 ohm closed) that close at 2.5 ns, once vrh is up; until then their inputs are held on vrh through
  1 k. At tt and ss_hot the old start had the same saturated tails, and the filter kept their
  follower's base current's IR drop on the mirror line through the record (1.2 and 3.6 mV low); the
  figures moved by at most 3.7 mV (the DCO's tails at ss_hot, now nearer their settled value) and
  1.4 nA. Open: at ss_hot with vddh 2.625 V div_out stays low in the record (ck8 runs), before and
  after the switches, so signoff takes no figure from that run.

- **The settling run at ss_hot did not settle with the repaired ring and the landed detector** (CI on a
  clean clone of f1448f4: lock_error_ps 349.7, gear time-out). Its error stepped by +10.7 ps at cycle 24
  and by +148 ps at cycle 40, each at a one-code fine change, and the x8 gear timed out before the loop had slewed back, leaving the x1 gear 80 ps off. Cause: the
  stand-ins carried the fitted phase jump as `1e-9*ddt(v(bh_jump))` in a B-source, and ngspice's ddt
  does not keep the charge its integrators keep: the same deck rerun with the divider's phase saved
  shows psi leaving the integral of f/N by -9.5 ps at 265.27 ns and by -146 ps at 425.27 ns, over two
  time steps of about 5 ps where bh_jump moved by one code (-7e-5 ring cycles, 0.025 ps). The run with the
  detector's collector resistors (39b25dd) settled at 8.30 ps; its decisions part from this one's at
  cycle 23. Fix: the jump's rate is the current of a 1 nF capacitor on the jump's voltage, read by a
  CCVS onto bh_djump, which both integrators take; a step-and-back test deck keeps the integral to
  1e-13 where ddt ended 2.7e-3 ring cycles off (tests/test_standins.py). The f1448f4 deck rerun
  with the fix, landed detector and all, settled: 8.0 ps at most over its last 40 cycles.
- **The detector's noise decks found no operating point at ss_hot with its collector resistors** (CI
  on a clean clone of 39b25dd, bench model, bbpd_data; trouble in the bias core's xq1). The pins'
  level came from 26 operating points from scratch on the whole fixture, and one of them found no path
  at any gmin. Fix: the level is found on the two edge flags alone (a flag's q is two CMOS gates from
  its pin and drives only gates), and each noise deck then takes one operating point at that level,
  up the gmin ladder where it has to (1e-10 at ss_hot without the ring's node sets).

## Loop bench on transistors
- **Phase alignment did not converge in four runs:** the first active cycle's error moved only about
  0.77 ps per ps of reference delay (the divider's reset periods are fixed in time while the logic's
  release moves with the reference), so one-for-one steps undershot. Fix: secant steps from the last two
  runs, up to six runs.
- **Open: no operating point for the DTC preset deck at ss_hot** (the loop bench's timing part: DTC,
  reference receiver, detector and bias; "timestep too small" at the detector's ib diode, npn13G2 at
  125 C), seen in a corner trial of the loop bench. Not mended yet: the loop at the corners is pending.
- **Open: the alignment search fails at ff_cold** (sign-off run of this landing: -3369, -2853, +4916,
  -1582, -3253, -4991 ps in six runs). The first error lies near the +-5 ns wrap of the phase error, where
  one step of the reference delay jumps the error by a whole divider period, and the secant is then
  rejected. An earlier trial with the old ring deck converged in four runs. Not mended yet: the loop at
  the corners is pending; a search on the unwrapped phase (counting divider edges) is the likely fix.

## DCO tuning benches (benches/dco_tune.sp, benches/dco_fine.sp, benches/dco_ends.sp)
- **dco_tune at ff_cold passed its 45 minutes in CI** (clean clone of 4513f4c: tt 42 min, ss_hot 39, ff_cold
  cut off at 45 at its 133rd of 152 windows), beside the loop benches, which take a second core for their
  background runs. The whole CI took 47 minutes and 203 CPU-minutes. First fix: a 7 ps step (50 a DCO
  cycle at 2.9 GHz), which reads frequencies 0.12% below 5 ps. The next clean-clone CI (34c2fb3) passed,
  but took 38 minutes wall and about 38 of them at ff_cold for dco_tune, over the 30 minutes a bench may
  take at one corner. Fix: the bands and the fine steps are two decks on one shared rig
  (benches/dco_rig.sp) that run side by side, dco_fine finding its band by a six-window search, and
  the lanes are the linear lane_rc, which halves the run time and moves the ring by 0.1% at tt.
- **dco_fine's band search voided its run at ff_cold:** its first draft sized each window as 3.15
  periods of the last band read, as the band sweep does, but the search's band 16 to band 8 move dropped
  the ring by 7%, and the window held two crossings. Fix: the search's windows are a fixed 2.5 ns.
- **dco_ends voided its first run at tt** (failed_windows = 4): its windows coming down at fine 2047 were
  3.15 periods of the last band read, and the move from band 62 (4.09 GHz) to band 32 left 0.8 ns,
  which held two crossings. Fix: coming down, the window is 3.15 periods of the lower of the last reading
  and the band's own reading at fine 0.
- **A failed measure voided the run:** the first draft found crossings with `meas ... rise=k` until one
  failed, and needed 16 ns windows with linear interpolation on the 5 ps grid (37.5 min at ff_cold).
  Fix: crossings from vector operations with inverse cubic interpolation, 3 ns windows, about 20 min.
- **Drift figure measured a settling tail:** fine 0 at the start against fine 0 at the end read the slow
  tail after a full-scale fine move (-50 kHz at 10 ns). Fix: A-B-A triples for the direct one-step checks,
  and drift taken at one code 16 ns apart.
- **The fine-step model reads 5% low** (41.0 against a directly measured 43.1 kHz for the top carry), so
  the largest-step figure rests on the direct carry measurement.
- **Band 0 unread at ss_hot** (failed_windows = 1, which voids the range figures): the first window,
  1.5 ns, held under three crossings at 1.68 GHz. Fix: 2.5 ns for that window, after 1.5 ns more for the
  kicked ring to build up.
- **The first whole transistor loop did not lock** (tt, 96 cycles in 88 min: the phase error ramped to
  2.68 ns). Cause: the DCO ran 18.4 MHz (0.64%) below its preset in the whole top. The preset's ring deck
  loaded all four divider buffers with the divider-input fixture, while the top gives the three replicas
  only their 6 fF stubs (12.6 MHz: a lighter load lets the replicas' gain, and their Miller capacitance on
  the ring, rise), and the real divider loads divbuf0 more than the fixture (5.7 MHz). Found by holding
  the code lines with sources in the whole top (2.8566 GHz) against the ring deck (2.875 GHz), then
  swapping the loads one at a time. Fix: the ring deck is wired as the top, and one short open-loop run
  of the whole top measures its own frequency from two reference cycles counted in reset and trims the
  fine code before the alignment. Open design point: the replicas' outputs should carry the divider's
  input load, as R8 intends, so that the four stages match.
- **The code lines sit at 0 until the logic's first clock edge** (about 8 ns: sprig_core's registers are
  reset synchronously), so the DCO starts at band 0, fine 0. It settles within the next reference cycle
  and the alignment absorbs the phase; noted, not changed.
- **lock_typical missed, attempt 1** (`signoff run signoff/sprigclk.toml`, bench loop at tt, 86 active
  cycles, 86 min for the bench; schematic, noiseless): the loop locks from 50 ps, but the error swings
  +-25 to 30 ps with an 8-cycle period until cycle 64 and only then settles within 10 ps (cycles 72 to
  89), so the peak over the last 40 cycles is 26.8 ps against 15 ps. The behavioural loop left this
  regime by cycle 32 and the swap run with a behavioural DCO by cycle 39. Likely cause, read from the
  error's slopes (the gear itself is not recorded by the bench): the loop stayed in the x32 gear for two
  32-cycle windows. Its swing moves 15 to 24 ps a cycle (the x32 kick) up to cycle 64 and 3 to 5 ps a
  cycle (the x8 kick) from cycle 65; a limit cycle of about 8 cycles gives 7 or 8 sign changes in a
  window, against the plan's settled condition of at least 8 in 32. The span of 90 cycles was cut from
  100 to fit the bench's time limit. Next: a bench that runs until the error has settled and held for 40
  cycles (as the plan says), bounded by a cycle count, and the gear's settled condition checked against
  the transistor loop's limit-cycle period. A development run of the same start with the gear recorded
  (a trial version of the loop bench, not committed) showed the x32 gear until 648 ns, 60 cycles after
  the first active cycle, then x8. Open: pending `lock_typical`.

## Gear rule and the two-run loop bench
- **The settling run at tt missed lock_typical once the fine code was linear** (22.995 ps, x8 timed
  out, `signoff sim signoff/sprigclk.toml loop --corner tt`; 5.35 ps with the logic of commit 4e2c3c9 on
  the same bench). Cause: the oscillator stand-in ran straight through each segment, so the logic's bend
  for the binary node made its gain 1.25 to 0.83 across a segment and the x8 limit cycle lopsided.
  Fix: the fine table reads the node in one segment and the stand-in carries its bend off the straight
  line; 5.61 ps, x1 from cycle 79.
- **agreement_pct at tt 36.9%, then 54.7%, once the fine code was linear** (same bench). Causes: the
  bench still read the table's frequency at the preset and at the transistor run's start as straight,
  so the model started 0.3 MHz off the transistor ring; with that mended the two agreed within 0.6 ps
  over six cycles, but the transistor run's error at cycle 5 sat 0.39 ps above the settling run's mean
  error and the model's 0.21 ps below it, so the model turned a cycle early. The mean of a lopsided limit
  cycle is not where the detector turns (1.83 ps against 1.12 ps at tt). Fix: every table reading
  includes the node's bend, and the errors are taken from the detector's switching point in the settling
  run. On the same runs: tt 5.99%, ff_cold 7.00% (7.06% from the mean), ss_hot 89.3% (90.9%).
- **The gear rule's settled test measured the loop's delay** (review L1): ">= 8 sign changes in 32" held
  the x32 gear for two windows on transistors. Fix: the mean of e over the whole limit cycles between a
  window's first and fifth sign change (or to the window's 64th cycle), a shift when |mean| <= g_next /
  (2 g), ki/beta raised to 1/8 in the acquisition gears, time-outs of 96 cycles (rtl/sprig_core.sv).
- **Carrying the integral over unchanged at a shift failed 3 of the 18 closed-loop cases** of
  tb_sprig_core (code 2 ns late: within 15 ps only from cycle 185 to 268, up to 18.3 ps over the last
  40 cycles). Cause: with ki/beta = 1/8 the x8 integral ripples by several LSB over its limit cycle, and
  the shift to x1 took it at a random point of that ripple; x1's integral (0.06 LSB a cycle) then needs
  over 100 cycles to remove 150 to 300 kHz. Tried: a running mean of the integral (16-cycle time
  constant), which still carried the x32 gear's history into a short x8 gear (one case settled only at
  cycle 167); an exact mean over the window by a reciprocal multiply, which worked but took the logic
  from 2290 to 5871 cells. Fix: the integral turns at each sign change, so it restarts from the mean of
  its four values there (two highs and two lows): 3085 cells, every case settled by cycle 57.
- **The divider stand-in's modulus latch raced.** Its output was high for three quarters of a period,
  so p, written 5 ns after an edge, passed the master-slave pair during the falling transition; the
  divided edge moved 0.5 ps per ps of reference delay and the phase alignment did not converge. Fix:
  the output high for the first quarter of the period, as the transistor divider's is.
- **The ring's frequency creeps 0.36 MHz over the first 15 ns** after its start-up kick (loop bench fit
  run at tt). Fix: the first window of the fine table opens after 15 ns.
- **The loop gains came out 5x low** (beta 0.75 LSB) in a trial of the bench: the step was taken from
  the table segment nearest the preset, which was a one-code carry segment, and a 2.5 ns window resolves
  a frequency only to about 0.1 MHz at a 7 ps step (carries read 19 to 193 kHz in two runs, against 36
  kHz a code in the binary segments). Fix: the gains from the table's mean step over its 511 codes; every
  code settles 6 ns. The carries' own steps are left to dco_tune, whose windows resolve them.
- **A code change also moves the ring's phase** where the lines switch (charge from the fine bank): a
  single short period at each change in the per-period frequencies of a characterisation run at tt
  (steps of 4 to 511 LSB). Its size moved with the time step (a 511-LSB step read 11 ps at a 5 ps step
  and 27 ps at 7 ps), so it is not quantified here. After it the ring approaches its new frequency with
  a time constant of about 1 ns, which the DCO stand-in carries; the jump is not in the stand-in, only
  in the transistor run.
- **The whole top ran 10 MHz below the ring deck and crept up 5 MHz over 300 ns** (tt, fine 1077:
  2.8646 GHz after 20 ns, 2.8695 GHz at 290 ns, against 2.8750 GHz for the ring deck). Cause of the creep:
  the initial conditions carried the HBTs' thermal nodes from the divider part, which settles from a
  15 ns supply ramp and so held them cold (0.001 K against 1.3 K settled); the whole top then heated
  over hundreds of ns. Fix: thermal nodes are left to the whole top's operating point; the top's divided
  edges then keep one period within 0.6 ps over four periods. The offset of the top against the ring deck
  stays (9.7 MHz at tt, the real divider loading its buffer more than the divck_load fixture among
  others): the whole top's open-loop run measures it in every run of the bench and moves the stand-in.
- **The whole top's operating point took a minute of gmin stepping** in every whole-top run, and the DCO
  started 20 MHz low. Cause: the bridges from the logic give 0 V in the operating point, so the code
  lines sat at band 0, fine 0 against initial conditions taken at the preset, and the band cells then
  recovered over 10 to 20 ns. Fix: each code line holds the logic's reset value in the operating point
  (a bench source that follows the bridge from then on); the operating point now converges in 13
  iterations.
- **The initial conditions of the bias inputs came from fixtures.** Each part ends the bias outputs it
  has no block for in a diode, and the per-part files wrote those diode voltages over the real pins'
  (ib_dco started at 0.79 V against 1.09 V), so the whole top's bias, and its DCO, moved for tens of
  nanoseconds. Fix: one file for the whole top, each bias input from the part that holds its block.
- **The transistor run started 9 ps short of its step.** Cause: the ring's initial conditions were
  taken at the open-loop run's code, and the fine bank, started at another code 122 LSB away (across a
  thermometer line), jumped the phase as it settled. Fix: the ring part's operating point is taken
  again at the transistor run's own code.
- **The divider stand-in ran its first period at half its modulus** when placed on the top's edges
  (the placed run 2 ns off where 4 ns was asked). Cause: its modulus latch holds N on a node whose only
  path in the operating point is a 1 Tohm leak, against the decks' 1 Tohm shunt to ground (rshunt), so
  N sat at 14. Fix: both halves of the latch are transparent in the operating point.
- **The ten transistor cycles are too slow for the corners' benches.** The whole top costs 66 s a
  reference cycle at tt and 98 s at ff_cold on a loaded 8-core host (5.1 Newton iterations a step and
  17% of steps rejected at ff_cold, against 4.2 and 6% at tt), so 13.6 cycles and the open-loop run
  pass the bench's 30 minutes there (a development run at ss_hot took 35 minutes; it counted no period
  off its modulus and no correction of the wrong sign, but its step was misplaced by 2.3 ns by the latch
  fault above). Open: the transistor run stays at tt in CI (pending `lock_count`, `lock_sign`).
- **Cost of the settling deck:** 6 s a reference cycle at a 5 ps step with no ring node in it; 50 ps
  keeps the DTC output edges within 0.3 ps of the 5 ps run and takes about 2 s. Runs with a ring take
  7 ps (50 steps a DCO cycle) in every deck of the bench, so their fits and runs share one numerical
  frequency error (about 0.1%, 3.4 MHz at tt against 5 ps).
- **The settling run's DCO stand-in ran 137 codes (4.96 MHz) above the whole top** at tt (band 34: the
  ring deck's table put 2.875 GHz at fine 1169, the whole top at 1306). Cause: the fit's ring deck
  loaded the divider buffer with divck_load, which under-loads it, and the whole top's open-loop run
  moved only the transistor run's stand-in. Fix: every ring deck of the loop bench carries
  circuits/div.sp on the buffer (`TOP_RING`), and the open-loop run, now made at every corner, gives
  standin_offset_codes: 0.69 at tt (`signoff sim signoff/sprigclk.toml loop --corner tt` at commit
  3a85ee3, schematic).
- **The fitted phase jump at a code change was dropped:** the fit took it as a free offset and returned
  the time constant alone. Fix: `code_step` (meas/cycles.py) returns the jump, and the DCO stand-in
  carries it as ring cycles per fine code (-22.6 fs a code at tt, 11.6 ps for the fit's 511-code step
  down).
- **The divider stand-in's div_out was high a quarter of the period** against 43 to 47% in the
  transistor divider, whose last cell holds it for one ck8 period. Cause: the latch race fix above took
  a quarter for the transistor's high time. Fix: high for (8 + p mod 8)/N of the period. p, written
  5.7 ns or more after a rising edge, still reaches the latch after the fall (4.2 to 4.9 ns).
- **The placed stand-ins then missed the transistor top by 120 ps** (tt: the transistor run started
  -98.8 ps from lock against its 20 ps step). Cause: the bridges from the logic start at 0 V in the
  operating point and take their 80 ps edge to reach the reset values, so every code line fell to 0 at
  time 0. The placement run's div_out now started high, so the stand-in's latch took that glitch (N at
  26.1 instead of 28), and the phase jump took the glitch of the fine code. Fix: the lines hold the
  reset values until 0.2 ns. The step then read 15.7 ps in a development run at tt, and 15.5 ps at
  commit 3a85ee3.
- **With the divider in the fit, the stand-in still ran 17 codes (0.64 MHz) above the whole top at
  ss_hot** (standin_offset_codes 16.96; 0.69 at tt). Cause: the detector (schematic, one-off copies of
  the bench's trim and ring decks at commit 3a85ee3, not in the repository). The ring deck with the
  divider reads 2.87655 GHz at band 58, fine 1089, and the whole top 2.87600 GHz, but the whole top
  with the detector swapped for a diode on ib_pd reads 2.87655 GHz again, while the ring deck with
  ib_pd held at the detector's pin voltage does not move. The detector's activity on its bias pin
  reaches the shared bias (in the top the core's vb sits 0.19 mV lower and the gate line g 0.22 mV
  higher after 16 ns, and ib_dco 0.06% lower), which the stand-in, having no bias input, cannot see.
  Fix: the settling run's table is moved onto the whole top's measured frequency at every corner, as
  the transistor run's was at tt. Open: the coupling itself, a matter for the bias and the detector.
- **At ff_cold the fit ran 12 codes (0.41 MHz) below the whole top** (standin_offset_codes -12.17),
  and there the detector is not the cause (one-off copies of the decks as above): the whole top with
  the detector swapped for a diode reads
  2.8752 GHz from 50 to 150 ns, as the whole top does, against the ring deck's steady 2.8745 GHz at
  band 9, fine 741. The whole top takes 176 time points a nanosecond there against the ring deck's 143
  (5.7 against 7.0 ps on average, at the same 7 ps limit), so the trapezoidal rule's phase error, which
  reads a ring low, is smaller in it. The move onto the whole top's frequency takes this in too, so the
  settling run follows the top as the transistor runs simulate it.

## DTC gain loop, gain calibration and registers (RTL)
- **G walked to a rail at 28 + 2^-10** (from -30% to 64.0, from +30% to 250.0) while 28.75 converged.
  Cause: a sign-extending concatenation in the high-pass is unsigned, so the whole expression was, and
  `hp >>> 3` shifted a negative h logically; h reached -2 at each wrap and wrapped positive. Fix: the
  concatenations in dtc_ctrl under `$signed`; tb_dtc_ctrl checks every cycle against an integer reference.
- **A per-bit synchroniser of the status passed the snapshot bench.** Cause: in zero-delay simulation
  every status bit changes on the same instant, so no pclk edge falls between them. Fix: the bench gives
  bit i of the status bus 0.1 + 0.02 i ns of delay; a two-flop per-bit crossing then tears in every
  pclk rate (fine read as 512 with band 39, and so on) while apb_regs does not.

- **The bandwidth left 2 to 4 MHz as the DCO's fine step moved** (bench bandwidth_ends on bench
  model's files at tt, ss_hot, ff_cold, ss at -40 C and ff at 125 C, segment-end words near 2.8 and
  3.0 GHz, logic of commit 4e2c3c9, model): 1.29 to 4.22 MHz with GAIN at its reset, 1.93 to 4.00 MHz
  with GAIN's beta written from the corner's mean step as the model then did. Cause: the calibration
  normalised the detector's gain alone, for one step of 36.2 kHz, while the mean step runs from 27 to
  49 kHz over the corners and bands and the binary node's step from 0.8 to 1.2 of it within a segment.
  The block contract's "about +-10%" was never measured, and the model's six words never put the code
  at a segment's end. Fix: the filter counts in linear codes that fine_linear bends to the node's
  shape, and each sequencer's start measures the linear codes 1/32 of a word spans, by which the
  calibration scales its target; the model leaves GAIN at its reset. 2.29 to 3.02 MHz, margin 68.2 degrees
  or more (bench bandwidth_ends in CI on a clean clone of f9e7aba, model).
- **Open: near an integer word a reference tone meets a notch from the DTC gain loop** (model, tt file,
  29.981774, segment end near 3.0 GHz): |H| 0.704 at 1.774 MHz against 0.866 from the clocked linear
  loop, so the tone-read bandwidth is 1.76 MHz against 2.50 (and 1.67 MHz with the earlier logic). The
  residue wraps every 55 cycles (1.82 MHz), inside the band; with the LMS held during the tones the same
  tone reads 0.812 and the bandwidth 2.38 MHz, and with the calibration held instead it stays 1.86 MHz.
  Each wrap moves G by up to about a code in the mu gear, so a tone that beats slowly with the wrap rate
  modulates G and with it the wrap's step. Not mended: the gain loop's rate near an integer word is
  outside the fine step's repair. The segment-end words are kept 0.06 or more from an integer, and the
  case stands in signoff/pending.

## Sequencer, counter and core top (RTL)
- **The probe gear never ran after the step measurement** (tests/rtl/tb_sprig_core.sv, 29.0 with the
  LMS on: no edge pair in 8000 locked cycles, G 4% low). Cause: the accumulator kept the residue that
  the moved word left, so at the integer word the nudged edges carried into the same modulus. Fix: the
  word returns only after a whole number of 32 moved edges, where the residue is the word's own.
- **The step measurement was never taken at the corners** (model, ff_cold file: word_codes stayed at
  its reset, bandwidth 1.68 to 2.86 MHz). Cause: it required both x2 windows to pass, and at the moved
  word, with G still being learnt, x2 timed out. Fix: a timed-out gear's running mean serves as well;
  the range check (half to twice the reset value) remains.
- **The rail-in-tracking case above band 30's top missed its hop** (tests/rtl/tb_sprig_core.sv, once its
  DCO took the binary node's shape). Cause: above the top the slipping loop leaves x8 for x1 wherever
  the window's mean sits, up to 100 codes under the rail, and x1 slips without reaching it; 8 of 9
  starting codes from 1960 to 2040 missed with the logic and DCO of commit 4e2c3c9 too, so the old pass
  was the slip's phase. Open: the top case is a listed miss of the bench.
- **The band search hung in its first window.** Cause: the counter's start was gated by the nearest-of-
  three candidate test, whose reset values (band 0, the band below) said "no candidate", so the search
  waited for a window that never started. Fix: the candidate test gates only the nearest-of-three state.
- **Cold start at 29 + 63/64 ended in the fail state from two of eight phases.** Cause: a 16-cycle
  window resolves one count, 50 MHz or 1.7 bands, so the first decision went the wrong way near band
  32's centre and the search ended at band 31, two bands from the nearest (33), with a fine preset out of
  range. Fix: the nearest of three moves on by one band while an end band is nearest.
- **That fix took 10.3 us at two phases.** Cause: it moved on a second time and measured band 34 only to
  refuse it. Fix: it moves on only when the end band is more than half a band step from the target
  (twice its error above the step to its neighbour); the 24 cases then locked within 8.6 us.
- **One reset edge left the filter unknown.** Cause: the presets now come from the register block,
  whose outputs are unknown until its own first reset edge, so the filter loaded an unknown preset on the
  only reset edge the loop bench gives. Fix: the core takes the parameters' values directly while rst_n
  is low.
- **A sum threshold of 128 over 1024 cycles would drop lock under drift.** At 20 MHz/ms the locked
  loop's sum is 98 rms with values to 156 (benches/lol_rate.c), so 2.4% of blocks would pass 128. Fix:
  256.
- **A DCO step of 1.5 band steps was never detected.** In the model (41 to 57 MHz at the three corners,
  24 locked runs each) lol_seen stayed low for 2000 cycles while the loop slipped, with the lock flag
  high. Cause: a slipping loop's signs are leads for half of each slip and lags for the other half (the
  lead window is half a period), so runs stay near half the slip period (35 cycles at 42 MHz) and the sum
  stays near 0. The integral does not move either, so the fine code never reaches a rail to hop. Fix:
  the slip check, which counts ck8 in lock and takes the fine code and any hop from the count.
- **A relock after a half-period reference jump took up to 20 us at ss_hot**, and one did not lock in
  20 us. Cause: the divider reset leaves the first divided edge 0.5 to 1 ns from the reference, and the
  x32 integral pulled that offset in with a swing of about 400 codes (23 MHz), after which tracking
  timed out. Fix: after a run, a sum or a slip the integral was held in x32 until the first sign change,
  as after the first search; the worst relock from lol_seen fell to 6.9 us. With the reworked search the
  hold is gone: after a loss of lock acquisition takes the search's x32 rule (proportional path at x64,
  80-cycle time-outs), and the worst relock from lol_seen is 5.45 us at ss_hot (model, seed 1).
- **The same hold after a rail's hop slowed the testbench's drift case** to 18 us through a search. Cause:
  with hop_fine at its reset value (1024 against 830 codes a band there) the fine code started 7 MHz
  off, the held integral waited the whole 96 cycles and then swung by 700 codes. Fix: a hop from a rail
  does not hold the integral.
- **A detector stuck at lag after lock never reached the fail state** once tracking could hop. Cause:
  every rail in tracking hopped or searched and restarted the lock timer, so no acquisition timed out.
  Fix: a second rail before lock counts as an acquisition time-out.
- **tb_core_reset's manual run searched before its reset.** Its ck8 is unrelated to the loop, so the
  slip check left lock two windows in. Fix: the word is written 400 cycles after the start, inside lock.
- **A DCO step from a code far below midrange went through a search** (model at tt, 29 + 63/64, band 39
  fine 427, a step of +46 MHz: 8.49 us from lol_seen). Cause: the slip count put the code 116 codes
  into the band below, the acquisition's swing reached the rail there, and a second rail before lock
  searches. Fix: the slip's hop is one band or two, whichever leaves the code nearer midrange (here two,
  at about 820); the worst relock from lol_seen at tt fell to 4.21 us.
- **Open: one cold start at ss_hot takes 10.79 us** against the specification's 10 us (model, seed 1,
  28.125 at divider phase 4/8; 136 starts). Three recorded attempts:
  1. the binary search with windows of 16 to 128 cycles and a nearest-of-three end: worst 10.3, 10.9
     and 11.9 us at tt, ss_hot and ff_cold over 64 starts near 28.75 (CI on a clean clone of d7d3890);
  2. the band predicted from one 32-cycle count and verified by 64-cycle counts, x32 at x64 after a
     search and 80-cycle time-outs: 6.77, 8.27 and 7.13 us over 136 starts from 28.0 to 30.0 (commit
     509224a); shorter or longer time-outs did not move ss_hot's slowest start;
  3. the same with G's reset at the typical corner's value (20% high at ss_hot): 6.97, 10.79 and
     7.13 us (commit 35ca16c); ss_hot's next slowest start takes 8.31 us, and seeds 2 to 6 give 8.29 to
     9.42 us at ss_hot.
  Cause of the slow start: after acquisition the loop slews for about 250 cycles in tracking, with runs
  of equal signs up to 126 cycles and a time error to 38 ps, on a frequency excursion of about 300 kHz
  from the ring's noise at ss_hot (the same cycles show it with the loop-gain calibration off); the lock
  test wants 1 us without a run of 48, so it waits. In lock at ss_hot runs of 48 or more come about
  once every 700 cycles (30000 locked cycles at 28.125). The ring's noise at ss_hot, 5 dB over the
  plan's budget, is the oscillator repairs' to fix; the row stays pending until then.

## Acquisition, lock and G against the loop model (RTL, nominal parameters)
- **The nearest of three measured a band the search had already ruled out** on all 64 cold starts of
  the model (135 cycles each). Cause: when the last two 128-cycle windows lie on either side of the
  target, the band beyond them cannot be nearer, but the third band was measured anyway. Fix: such a
  search ends at the nearer of the two. When both lie on one side, one window is taken at the band the
  counts point at (the step between the two windows gives the band step), and it is accepted within half
  a step of the target.
- **The gear test passed with the integral 1 to 1.7 MHz off** (model, 28.75 and 28.71 from reset).
  Cause: with G 19% low the residue pattern at the detector is about 35 ps either way, which changes the
  sign every cycle or two, so a window from the first to the fifth sign change spanned six cycles and
  judged the pattern, not the loop. Tracking then slewed at 0.06 LSB a cycle for up to 7 us, and one
  start timed out twice. Fix: after a search the test spans at least 16 (x32) or 32 (x8, x2) cycles and
  ends at a change in the direction of the first, and the integral restarts from its mean over the first
  16 or 32 cycles of that window.
- **The x8 to x1 hand-over still left 5 to 10 LSB.** Tried: x1 with ki raised four times for 63 cycles
  (it overshot and then took 100 cycles at the plain x1 rate to return). Fix: an x2 gear (beta x2, ki x8)
  between x8 and x1 after a search, leaving at a mean of e within 1/4.
- **A locked loop failed 18 to 23% of the lock windows** (model at 28.75, 10^4 cycles after lock,
  nominal noise with its 300 kHz flicker corner). Cause: the lock thresholds (|sum e| <= 32, no run of
  32) came from a model of white FM only. Fix: 48 and 48, refused in 2 to 4% of windows; the test is also
  judged every 25 cycles over the last 100, not once a microsecond.
- **G was learnt only after lock, so the pattern of a wrong G set the lock time.** Fix: the LMS also
  runs in acquisition, at 4, 2 and 1 times h a cycle in x32, x8 and x2, where |h| >= 1/4.
- **That rule walked G to 1597 at 28 + 2^-10 from G 1680, with 54 losses of lock.** Cause: without the
  dead zone, the slow residue ramp gives h a steady 8 x 2^-10, and a slewing loop's biased e then
  integrates into G. With the dead zone the same bias walked G the wrong way in tracking at 28 + 1/64,
  where only the negative h after each wrap passes. Fix: the dead zone and the fast steps in the
  acquisition gears only; tracking and lock use mu.
- **The second supervision time-out failed the start at 28 + 1/64 from G 1680**, while G was still
  being learnt (1830 after the first acquisition). A search cannot mend G. Fix: a time-out in tracking
  with the LMS on re-enters acquisition from the present code, up to seven times; the fast gears move G
  further each time (locked at 26 us in that run).
- **A run of 96 equal signs dropped lock about every 5 ms in a locked loop** (model, 1.6 x 10^6 locked
  cycles at 28.0, 28.75 and 29 + 63/64, nominal noise; the first landing's logic gave the same rate).
  Cause: the flicker part of the DCO's noise lengthens the runs, whose tail falls by e every 9 to 10
  cycles, not 3.6 as with white FM alone. Fix: a run of 160 (about 10^-8 a cycle by that tail).
- **At integer words G kept its reset value, and the loop-gain calibration with it** (bandwidth 4.05 MHz
  at 29.0, 3.8 to 4.0 at the three integer words). Cause: with r = 0 the LMS has no residue to learn
  from. Fix: while locked with the LMS on, an edge now and then (one in eight, from an LFSR) is made one
  DCO period early and the next one period late, the early one delayed by G codes; the word averages
  exactly, and the LMS learns G as at a fractional word (2.82 to 3.14 MHz at the integer words, model at
  the nominal parameters).
- **Cold start missed at the schematic corner files** (model with the parameter files benches/model.py
  wrote at tt and ff_cold). The first divided edge after the divider's reset arrives 0.5 to 1.1 ns early
  (no release delay in those files, shorter divider and DTC delays), and x32 pulled it in with an
  integral that overshot by several MHz and rang for about 80 cycles, so every gear ended by its
  time-out; ff_cold missed 18 of 64 starts. With release delays of 0.6 and 1.0 ns added to the files
  every start locked (to 10.4 and 11.4 us), which confirmed the cause. Tried: the integral held for the
  first 48 cycles (3 misses at ff_cold, 2 at tt). A slipping loop also passed the x2 test at tt, whose
  lead window makes leads and lags equal. Fix: after a search the integral waits for the first sign
  change, and a gear window with a run of 24 does not pass. Holding the integral after a band hop as well
  sent the drift case of tb_sprig_core to a search (the hop's frequency error exceeds the x32 kick, so
  the sign did not change), so the hold follows a search only.
- **The predicted-band search left the loop unable to acquire** (model: 20 of 136 starts over 8 us at
  tt, to 17 us, and 42 at ss_hot, 15 of them without lock in 20 us). Cause: its 64-cycle counts leave the preset up to 12.5 MHz
  off, beyond x32's proportional step of about 4.3 MHz, so with the integral held until the first sign
  change (up to 96 cycles) the phase ran 1.7 ns away before the integral moved. Tried: the hold cut to
  16 to 64 cycles, or dropped (tt then met 8 us, but ss_hot, whose first divided edge is 1.1 ns off,
  rang in x32 through all three time-outs at 38 to 55 of 136 starts). Fix: after a search x32 runs beta
  x64 with its integral free, which holds the phase from the first cycles while the integral removes the
  frequency error.
- **Acquisition then took up to 2.9 us**, the three 96-cycle time-outs, against 2.5 us. Time-outs of 80
  cycles met it, but a gear that timed out handed on the integral at the end of a one-sided ramp, up to
  17 LSB past the word, and x1 took 3 to 6 us to unwind it at ss_hot (worst 11.8 us). Tried: time-outs
  of 48, 80 and 112 or 64, 64 and 112 (worse at every corner), the mean over 16 or 64 cycles (64 missed
  33 starts at ss_hot), and the running mean at passed tests as well (worse at tt). Fix: a gear that
  times out after a search restarts the integral from its running mean over about 32 cycles.
- **A word written after the fail state (20.0, then 28.75) failed again with no_band** in the logic
  bench. Cause: TUNE still held the values for 20.0 (fine_per_word 5085 against 2816), so the band
  move overshot and the one move left the word beyond the band's range. Fix: further moves, up to three,
  while the count puts the word beyond the band's fine range; with TUNE written for the word none
  occurs.
- **tb_core_reset's reset in the band search came in lock.** Cause: the search now ends within 2.1 us,
  and the bench's word write, made while the power-up CTRL already had run set, went to acquisition.
  Fix: the bench clears run before the word and resets 1 us after the start.

## G at lock against the corner parameter files (RTL, model)
- **A wrap gear fitted to the locked loop removed all of a 21% G error at ss_hot's first wrap** (model,
  28 + 2^-10, runs of 111 to 121 cycles against the 67 to 72 of the fit). Cause: the constants came from
  runs 5000 cycles into lock, after the loop-gain calibration had raised ss_hot's gain from 64 to 102,
  while the first wraps after lock come before its first window (about 8000 cycles). Fix: the constants
  from runs with the gain at 64, where 20% reads as 85 to 94 cycles at all three corners.
- **Single runs kicked G by 2 to 4% late in the gear** (tt, ss_hot and ff_cold, several seeds). Cause:
  at a G error within the loop's own wander a run reads that wander, 1.5% of G rms at tt and 3.5% at
  ss_hot before the calibration. Tried: six wraps at half the error each; a run-length cap halving at
  each wrap; and, on recorded runs, the run less the run that led into it (10% less noise). Fix: the step halves from
  the fourth wrap and again at the sixth and eighth, and from the third wrap a run counts 48 cycles at
  most.
- **Out of lock the wrap gear drove G to its 250.0 limit** (ss_hot, 28 + 1/64, spur run from G_RST
  +30% = 3844 against about 2510), and the sequencer failed on d_sat. Cause: a loop that has not
  acquired slews, so the run after a wrap is the slew's and not the step's. Fix: the gear counts wraps
  in lock only, and the mu gear runs until lock as before. Tried: the LMS held during the pull-in after
  a search as well; that cost the x32 gear's learning at fast words, and one ss_hot cold start at
  28.56 missed its 20 us, so it was dropped.
- **G reloaded from the typical line at a word write threw the learnt G away.** The relock from 28.75
  to 28.85 at ss_hot then started 20% off (19.5 us at one of eight phases). Fix: a write scales the
  present G by old word over new word.
- **cal_settle_us at ss_hot used up to 78 us of its 100 us budget** (28 + 2^-10, seeds 1 to 5 at
  26.6, 78.35, 47.3, 48.45 and 35.8 us, and no figure at seed 6). Cause: G_RST is 20% high at ss_hot, and the wrap gear learns
  only at wraps, one every 10.24 us at that word, each later run reading the loop's own wander of 3.5%
  of G. Fix: within 2^-8 of an integer word the probe gear takes the wrap gear's place. It learns G in
  lock from single edges flipped between the normal and the lifted form over the 3/16 of a period
  behind each carry, and the first such stretch leaves G within about 3%. Seeds 1 to 6 give 7.05, 8.2,
  18.55, 8.2, 5.9 and 16.25 us at that word (cal_settle_us 9.35, 16.25, 18.55, 8.2, 9.35 and 16.25 us
  over all six words), and tt and ff_cold stay at 0.15 and 8.2 us. Tried: the LMS on the flipped
  decision alone with the loop taking it too, where the one-sided decisions pulled the loop's phase
  50 ps off and G learnt that offset; and the loop filter skipping the flipped decision but G following
  its sign alone, where the loop's slew behind each move of G read as G error and G ran away until lock
  was lost. G now moves only when the flipped decision differs from the next edge's.
- **The first wrap after lock could drop lock at ss_hot** (28 + 2^-10, seed 6, 35.2 ps rms detector
  error over the first 100 us). Cause: its 20% G error is an 80 ps step, and the run of about 120
  cycles that slews it out, after a pre-wrap bias, passes the 256 sum of the loss of lock test. Fix:
  the probe gear holds the wrap's step back to r = 3/16 behind the carry, and its flips are one-edge
  doublets that the loop filter does not take, so the step comes with G already learnt. Seed 6 now
  holds lock (8.4 ps rms), and no cal run at seeds 1 to 6 loses lock.
- **The probe gear's first moves left G 3% off at ff_cold** (28 + 2^-10, 7% low, seed 1, 17.4 us).
  Cause: a fixed move of 4% that halved only after a turn overshot once and sat outside 2% until the
  next carry. Fix: the move at a turn is already the halved one.
- **Open: the wrap gear's first wrap at 28 + 1/64 removes 0.78 of a 20% high G error** (tt file, noise
  off, tests/model/test_loop.cpp), above the 0.75 its test allows, and 0.58 of a 20% low one. The gear's
  constants were fitted to runs at 28 + 2^-10, where the probe gear now runs instead. The case stays in
  the test as a listed miss. Since the step measurement both cases miss: its acquisition at the moved,
  fractional word learns G before lock (within 2% at lock from 20% either way), so the test's premise of
  a G 20% off at the first wrap no longer holds.

## Loop model
- **Bench model ran at neither crossing of the bandwidth fault** (ss at -40 C, ff at 125 C). Causes and
  fixes: at ss and -40 C the ring's `.ic` sent the bias core's operating point to NaN, so the ring now
  starts by a 120 fC kick where the `.ic` fails; the divider's 762 ps there is two periods at
  2.875 GHz but one at 2.5 GHz, so the whole cycles of the two readings may now differ by one
  (meas/fits.py, with its test); at ff and 125 C the detector's fine run stalled trap at 81 ns in its
  bias diode, so a stalled run is taken again with trtol=1 and itl4=200.
- **A manual start sat 1.5 ns off and one word never settled in x1** (model, first landing's logic).
  Cause: the ring started at the codes on the core's lines before the register writes had reached
  them, so it ran at band 0 through reset. Fix: the ring starts on the first reference cycle, at the
  codes then on the lines, with the first divided edge placed on a reference edge.
- **The register block read back zero.** Cause: the model's bus clock started only after reset, so the
  registers never took their reset values. Fix: the bus clock runs through reset and after it only
  while an access is pending.
- **Gain read as zero, so the bandwidth came out at 1 kHz.** Cause: STATUS2 returns the snapshot of the
  last STATUS read. Fix: STATUS is read first.
- **A phase step of +20 ps read +148 ps one cycle later** (`--step`). Cause: a manual start's band
  reaches the lines one cycle after acquisition begins, and the first edge was placed at the old
  frequency. Fix: the edge is placed on the second cycle of acquisition, through the code changes
  already on their way.
- **Bench model's fine table at ss_hot misses its own ends** (CI on a clean clone of d7d3890,
  schematic). The carries it reads into lines 1, 8 and 15 of band 58 are 57.1, 27.4 and 33.1 kHz, where
  tt and ff_cold read rising carries (35.4 to 40.4 and 30.0 to 40.3 kHz), and the table built from them
  misses the ends read at fine 0 and 2047 by -581 and +636 kHz (tt +330 and -107 kHz). dco_fine read the
  largest step at ss_hot as 43.3 kHz in band 57. A binary step there still has 6.9% of itself to come
  2.5 ns after its change, against 2.3% at tt: the ring's slower settling there is the likely cause,
  not yet tried with longer settling. Open: the row fine_step is met with the 57.1 kHz figure, which
  errs high, but the model's tuning in that band is about 0.6 MHz off at its ends.
- **The measured bandwidth was 23 to 33% below the linearised loop's** (model, the schematic's parameter
  files, seed 1). The event-driven loop's response to a reference tone showed none of the linearised
  loop's 9% peaking and lay 10 to 20% under it from f_u to 1.4 f_u, so phase_margin_deg read nan.
  Cause, found by splitting the loop at the tones into detector, filter and DCO: the continuous-time
  pole lags the filter's register by half a period (about 5 degrees at 3 MHz), the DCO's gain at the
  locked code is 33 to 41 kHz a code where the band's mean step is 34 to 39 kHz, the calibration's gain
  moves beta by up to 15% between the locked run's read and the tones, and the detector's gain is 0.96
  to 0.99 of sqrt(2/pi) / sigma_t. The records of 2^17 cycles also left 3 to 4% of noise on each tone,
  which moved a word's -3 dB point by up to 10% from one run to the next. Fix: the tones are held to the
  clocked linearised loop at the detector's, calibration's and tuning's gains measured while they ran,
  with 2^19 cycles a tone; the two agree within 10.2, 9.3 and 10.1% (doc/model.md).
- **test_loop hung on exit.** Cause: deleting a Verilated model while another is alive waits for ever
  on Verilator 5.046's scope table. Fix: one Loop lives at a time in the test.
- **A tone record at the nominal parameters broke on a loss of lock** (28.0 and 28 + 2^-10, band 31,
  seed 1), so bandwidth_mhz read nan there. The five records of 2^19 cycles are 26 ms of lock; 4.5 ms
  into them lol_seen rose at both words on the same cycle, with the fine code at 1250, far from a rail.
  The nominal file's ring has a 300 kHz flicker corner, and whether the loop slewed on that walk or a
  loss-of-lock test fired falsely is not traced (open). Fix for the measurement: a record broken by a
  loss of lock is taken once more after lock returns, and the word's line prints how many were; a
  second broken record leaves the word unmeasured. The nominal file then reads 2.46 MHz against
  2.58 MHz linear, 8.4% apart at worst; the corner files had no broken record and read as before.

## Noise bench (benches/model_noise.py)
- **ISF from one kicked run scattered 55 fs a crossing.** Cause: the ring's frequency still creeps
  after its start, and each kick's breakpoints shorten the steps for a while, which moves the 7 ps step's
  own phase error; a polynomial creep took some of the kicks' mean shift with it (Gamma_dc moved 8x with
  the degree). Fix: a second run with the kick source at zero, the same time points, and the crossings'
  differences; kick signs alternate.
- **A crossing just before a kick's centre was counted as unkicked** (one segment off by 0.46 ps). Fix:
  the unkicked run's crossings order the kicks, and a crossing within 5% of a period before a kick counts
  as the first after it.
- **Every `.noise` at a ring bias point took 1.5 s** of gmin stepping. Fix: the first operating point's
  node voltages as node sets (0.25 s each at tt). At ss_hot the node sets made it worse (the first
  Newton meets a NaN in the HBTs' temperature limiting, and true gmin stepping took 20 s); there the bench
  leaves them out, and one sweep a point with the symmetric half of the outputs keeps the count of
  operating points at 25.
- **Timing transient: "timestep too small" at 22 ns** with a 2 ps maximum step. Fix: 5 ps.
- **No operating point for the timing transient at ss_hot** (transient op failed at the bandgap's q1).
  Fix: as in the loop bench, the part's op with the ring's bias voltages as node sets, then `.ic`.
- **LC check oscillator started at 1e11 V.** Cause: `.ic` without `uic` shorts the set voltage through
  the inductor in the operating point. Fix: `uic`.
- **The fine model read bit 6 as 305 kHz more than bits 0 to 5 together.** Cause: the seven binary lines
  share one attenuation node, so a bit measured alone is not its share of the node's pull, and the sum of
  bits stepped 305 kHz at 63 to 64 where the circuit does not. Fix: the node is read against units in
  (0 to 127) at seven lines and fitted by a quadratic, scaled by (f / f_measured)^2 at other lines.
- **The model bench's detector fine run stalled at tt** ("timestep too small" in the detector's bias
  diode at 10.8 ns, again at 50.8 ns with gear). Cause: ib_pd had no capacitance of its own in the
  bench's deck. Fix: its 40 fF of wiring, as in the top and in R5.
- **The model bench's detector coarse run finds no transient operating point at ss_hot** (trouble in
  the same bias diode xqib, with or without ib_pd's wiring; runs fit2_ss_hot_1 and fit2_ss_hot). Fix:
  both detector runs start from the loop bench's operating point of the same part (the bias found first
  in the ring's part, as the loop bench does). With that start the fine run then stalled near zero lead
  at tt (181 ns) and at ss_hot (131 ns; "timestep too small" in a bias diode as a latch decided on a
  dtc_out edge). Fix: 0.01 fF on every node (cshunt) at reltol 1e-4; gear, or 0.1 fF at the default
  reltol, also ran (runs mf-tt and mf-ss_hot, schematic).
- **The fitted fine table missed the direct carries at tt by up to 79 kHz** (run fit2_tt, schematic:
  1023 to 1024 fitted 119.0 kHz, read 40.1; the binary node's own steps agree within 0.6 kHz). Cause:
  a carry is a 4.6 MHz line less the binary span, and a line's step read over 1.5 ns with its settling
  share corrected is not known to 10 kHz. Fix: the carries into lines 1, 8 and 15 are read directly
  (low, high, low, high over 3 ns windows), taken as a quadratic in the line, and each line's weight is
  its carry plus the binary span below it. At tt the carries into lines 4 and 12 and the binary step 63
  to 64, read the same way, agree with the table within 2.8 kHz, and fine_step_ratio reads 0.293, 0.325
  and 0.318 at tt, ss_hot and ff_cold (make model-fit on clean clones of d40479e, schematic). The
  table's ends miss the ends read by up to 0.64 MHz at ss_hot (0.33 at tt), which is where the binary
  span's (f / f_measured)^2 scaling over the band shows; the steps are not affected. The direct check's first step of each pair also held
  the tail of the large step before it (77.6 kHz at 1919). Fix: that step is left out.
- **The detector's noise came out as 2.5e5 s in the model bench** (run fit2_tt), so the model refuses
  the parameter file. Cause: the noise deck held both pins at vdd/2, the balance point of the detector
  before its edge flags; the flags are latches, so at DC the pins no longer reach the converters and
  the gains from the pins to the master latch's outputs and clock lines were about 5e-19. Fix: the
  noise decks hold each flag at its set (the pulse's delayed input and the latch's clear side high, so
  pin, sb and q pass a small signal) and put both pins where the flags' outputs sit at vdd/2 (0.557 V
  at tt); the slews are read at that level. At tt: 7.3 fs through the data path and 7.2 fs through the
  clock path (folded to 100 GHz; run bn, schematic), against 64 fs for the receiver and 187 fs for
  the DTC.

- **The detector's noise deck lost the bias's solution at ss_hot** when it swept both pins from 0 V (a
  dc sweep; "timestep too small" in the bandgap at 4 mV, and again from 0.29 V). Fix: the pins' level is
  found by bisection of operating points, each from the ring's bias node sets.
- **The timing part's operating point failed at ss_hot with the DTC at code 128** and solved at code 4.
  Fix: the point at code D_OFF gives the node sets for the point at code 128 (run ss, schematic).
- **L(1 MHz) moved 3 dB with the number of bias points** (-86.5 dBc/Hz from 8 points and -89.6 from 4
  at tt in CI). Cause: the stages cross every eighth of a cycle, and eight even points from the o0
  crossing all sat on crossings, where a pair is balanced and its noise peaks within a few degrees. Fix:
  32 points half a step after the crossing, every other one the check; at tt the white term from 16,
  32, 64 and 128 points agrees within 0.05 dB, and at ff_cold 32 and 64 within 0.01 dB, where 16 points
  from the crossing read 0.34 dB high (side runs of the bench's ring deck, schematic).
- **The flicker corner moved 25 times with the bias points** (0.9 and 22.6 kHz at tt in CI). Cause:
  each node's 1/f current was taken as one process, so independent devices cancelled where their parts
  meet the ISF with opposite signs, and the mean of h sqrt(K) over few points holds a fifth of its own
  terms. Fix: every element's part from `.noise`'s points-per-summary output as its own process, the
  drive between points by a periodic cubic spline; at tt the node's process read 1.1 kHz against 7.5 kHz
  from the elements, before the term below.
- **The bias line's noise was missing from L(1 MHz).** Cause: below the bias block's 1.5 MHz pole it
  reaches all four tails at once through tb's 170 MHz filter, while the white term takes the density at
  f0, where the filters remove it, and it added the four stages in power. Fix: a slow term, the
  low-frequency density less its 1/f part weighted by the ISF's mean, in amplitude over the stages for
  the shared elements. At tt L(1 MHz) reads -84.45 dBc/Hz against -87.44 from the white term alone; a DC
  current into tb moves the ring 9.43 MHz/uA against 10.11 from the ISF (`--bias-check`, commit 4b8cb29).
- **ISF from 24 kicks.** Two interleaved halves of 48 kicks gave L(1 MHz) 0.6 dB apart and flicker
  corners of 11.9 and 15.7 kHz at tt (side runs, schematic). Fix: 48 kicks, about 40 s more a corner.
- **Every operating point of the ring's noise took gmin stepping at ff_cold** (1.7 s each), since the
  node sets were used only when the first point solved without it. Fix: a probe with the node sets a
  quarter cycle on decides; 0.3 s each at ff_cold, while at ss_hot the node sets still make it worse.
- **The detector's level was found twice**, 26 operating points in each of its two decks (80 s at
  ss_hot). Fix: the clock deck, whose operating point is the data deck's, takes the level found there.
- **A locked run at 28 + 2^-10 read "not locked throughout" at ff_cold** (run mf-ff_cold, the model), so
  five model rows had no value there: the LMS had not held G within 3 codes over 8192 cycles within the
  2^18 cycles the model waits (other seeds held it after 113k and 170k cycles). Fix: the model waits
  2^19 cycles for G to hold; the row limits are unchanged.

- **Cold start misses 10 us at every corner** in bench model (worst of 64 starts 10.3, 10.9 and 11.9 us
  at tt, ss_hot and ff_cold; clean clones of d40479e, the model). A model trace of the worst start at
  ff_cold (28.7203, divider phase 1/8) spends 4.1 us in the search, 2.7 us in the nearest-of-three
  windows (two of them), 1.5 us in acquisition and 3.0 us in tracking before the 1 us lock test passes,
  against 1.3 and 1.0 us at 28.75. Tried: the search's last two windows and the nearest-of-three windows
  at 64 cycles instead of 128 (a copy of rtl/sequencer.sv outside the repository, the model on the same
  three parameter files): the medians fell to 6.9, 7.3 and 7.5 us, but the worst start at tt rose to
  17.7 us and one start at ss_hot did not lock, since the fine preset's error doubles. Not taken; open.

## HBT stress bench (benches/stress.sp)
- **No operating point for the whole top**, as in the loop bench, and from supplies ramped at time 0 the
  bias takes 0.55 to 0.75 us to settle. The bias and the detector on the full supplies beside the rest
  unpowered found it at three corners but not at tt with vddh 2.625 V and 125 C (NaN in the thermal
  nodes), nor with the DTC and the reference receiver powered too at ss_hot. Fix: the bias alone on the
  full supplies from time 0, every other block on copies ramped in 2 ns, and `rshunt=1e12`.
- **DCO tails 50 mV high in the first 12 ns**, and the detector's cascodes 30 mV high at 25 ns (ss_hot,
  vddh 2.625 V): the ramped blocks start cold and heat with a time constant near 4 ns, and the ramped
  cascode bias settles with one of about 6 ns. Fix: the judged record starts at 35 ns.
- **Divider periods read 0.5 to 1% off** as period times the ring frequency, which drifts as the ring
  heats. Fix: the ring's crossings between two div_out edges are counted.
- **`--at temp=125,vddh=2.625`** stopped signoff with "at.temp takes numbers": commas make a sweep of one
  name. Fix: one `--at` for each name.

## Phase spacing bench (benches/phases.sp)
- **No operating point with the divider on its buffer** for 5 of the first 10 mismatch samples at tt,
  nor at ss_hot in band 51 (NaN in the thermal nodes, then gmin, source and transient stepping all
  failed). Fix: the divider buffer drives `divck_load`, which moved no spacing at tt by more than
  0.002 ps.
- **Slow residue of an `.ic` start:** stage 0 held unbalanced for the operating point froze the ring's
  wave into the devices, and pairs 3 and 7 read +0.45 and -0.47 ps at 5 ns, fading to 0.1 ps only by
  30 ns. Without the `.ic` no operating point was found while the divider was in the deck. Fix: the
  operating point with the ring level and a 300 uA pulse into o0n, after which the spacings settle
  within 0.01 ps by 3 ns and the record starts at 6 ns.
- **Band 34 no longer holds 2.875 GHz at fine 1024:** it read 2.918 GHz at tt and 2.384 GHz at ss_hot.
  Fix: the deck takes the band nearest 2.875 GHz at the corner (33, 51 and 11 at tt, ss_hot and
  ff_cold).
- **Row phase_spacing missed:** 4 of the 20 mismatch samples at tt read 4.12 to 4.78 ps against 4 ps
  (samples 5, 8, 14 and 18; commit 6a056fc, schematic). Cause: the phase buffers' delays spread with a
  sigma of 1.1 ps, about 0.8 ps of it from their Nx=1 pair and 0.4 ps from their load resistors, on
  top of the ring's own spacing error (up to 2.4 ps in eight samples, 4.2 ps on pairs 3 and 7 in
  sample 18). Open: the circuits are unchanged.

## CI time

- **Open: CI passes 210 CPU-minutes and nears 40 minutes on this host** (`/usr/bin/time` over
  `.ci/run` on clean clones, empty HOME, CI=true): 794d9df, before the bandwidth repair, 38.5 minutes
  wall and 232.3 CPU-minutes; f9e7aba, with it, 37.8 minutes and 232.6 CPU-minutes; fce7f44 and
  faec6cd, whose figures are f9e7aba's, 39.6 and 39.3 minutes and 236.3 and 250.9 CPU-minutes; all
  SIGNOFF OPEN with exit 0. In faec6cd's run bench model at ss_hot took 28.5 of its 30 minutes.
  734eb76, whose benches and figures are faec6cd's, took 31.3 minutes and 192.1 CPU-minutes (bench
  model at ss_hot 22.0 minutes), 20% and 23% less with no change to the benches, and fee99a6 33.0
  minutes and 203.6 CPU-minutes. The repair's own
  additions (bench bandwidth_ends, the loop bench's node readings, the longer acquisitions) did not
  move the total on this host; the earlier 167 CPU-minutes for 9187b08 came from another host state.
  The longest runs are bench model (23.7 to 28.5 minutes a corner at faec6cd, 17.5 to 22.0 at
  734eb76), the loop (18.9 to 25.7; 13.9 to 19.1), dco_tune (19.9 to 22.7; 14.1 to 16.7) and
  div_timing (14.4 to 16.5; 11.9 to 14.6, started last). Not mended: it needs the
  benches' own cuts.
- **The loop bench at tt passed its 30 minutes in CI** (clean clones of 59a2f28 and 4066083). Cause:
  this host ran every ngspice process about 30 to 45% slower than in the earlier CI runs (about 72% of a
  core each with eight running), so the whole top's open-loop trim took 12.5 to 15 minutes against 8.4,
  and the transistor run could not finish its 13.6 cycles in time; the bench had 4 minutes of margin
  before. A higher scheduling priority for the bench at tt (4066083) did not help, because no more
  processes ran than there are cores. Fix, in four parts: the whole-top decks take ngspice's KLU solver
  (130 s against 178 s for two cycles of the trim deck, the matrix load being 83% of it); the open-loop
  trim runs 4.6 cycles instead of 6.6 and reads the top's frequency from its ring's edges; the
  transistor run no longer waits for the settling run to track (4 minutes in CI) and starts at the code
  the placed stand-ins give for 2.875 GHz, with its operating points found beside the alignment; and
  CI starts the loop at all three corners at once (signoff took its runs in the rows' order, one a
  core, so the ff_cold loop waited 8 minutes for a slot) with `make test` beside the sign-off. The
  bench at tt alone on an idle host: 18.7 minutes, 33 CPU-minutes, the transistor run 11.5 of them
  (run lt1: lock_error_ps 6.44, count_errors 0, sign_errors 0, step 15.5 ps). CI on a clean clone of
  46cf6f4: 26.7 minutes wall, 138 CPU-minutes, SIGNOFF OPEN; the loop bench 21.0, 18.7 and 21.6 minutes
  at tt, ss_hot and ff_cold.
- **A larger time step for the whole top was slower** (two cycles of the trim deck): at a 10 ps limit
  ngspice rejected 1503 of 5761 steps against 449 of 5366 at 7 ps, and took 154 s against 137 s.
- **Bench model could not join CI** (M13): three corners of it (22.5 to 26.1 CPU-minutes each on the
  host of d488d2c) would have taken CI past its CPU budget, and signoff starts its runs in the rows'
  order, so the model's runs would hold the loop back. Fix: bench dtc reads only codes 0 and 255, the
  range its row reads (benches/dtc_range.sp: 479.75, 579.68 and 448.78 ps, as the whole table gives
  them, in about 10 s against 7.2 to 7.8 minutes a corner), the whole table staying `make r6`'s and
  bench model's; CI runs two slots more than cores, so the loop at tt starts with the first runs and
  the other two when the dtc runs end. CI on a clean clone of d7d3890: 14.3 minutes, 88 CPU-minutes,
  SIGNOFF OPEN.
- **A larger time step for the DTC bench moved its table** by up to 0.40 ps at 25 ps (0.52 ps at 50 ps)
  against the 10 ps limit, more than the INL it reads; the bench keeps 10 ps.

- **divck_load under-loads the divider buffer.** The ring deck reads 2.87561 GHz at band 34, fine 1190,
  tt, with divck_load on the divider buffer, and 2.87077 GHz with circuits/div.sp in its place; the
  whole top reads 2.87081 GHz (runs ra, rb and lt1, schematic). The fixture stands for an older
  divider input. The loop bench's fits now carry the divider itself; dco_tune, dco_fine and bench
  model read about 0.17% high (range_high keeps 4% of margin at ss_hot). Open: the fixture is to follow
  the divider's input stage.
