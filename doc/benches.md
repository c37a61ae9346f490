# sprigclk benches

## Closed loop (loop)

`benches/loop.py` runs the loop in the two-run form at one corner. The settling run has the DCO, its
buffers and the divider as the stand-ins of `benches/behav`, with the DTC, detector, reference receiver
and bias on transistors and the RTL co-simulated. It starts 50 ps from lock in the x8 gear and runs
until the gear has tracked 16 cycles and then 40 more, which lock_error_ps judges. At every sign-off
corner a second run has every block on transistors for ten reference cycles, started in lock with a
20 ps phase step, and the loop model is run from that run's state and compared with it. A corner of
another configuration (the crossings) runs the settling run alone. Each co-simulated run reports its
cycle, gear and a rough error every ten cycles as it goes (`settling: cycle 40, gear x8, error 6.1 ps`
on stderr), the error read from the bridges' edge times, so within a time step or so.

### Stand-ins

| stand-in | model | set from |
|---|---|---|
| dco | frequency through a six-point table of the fine code (the band held) plus the binary node's bend off the straight line across a segment at 16 to 112 units, one pole after a code change, a phase jump in proportion to the code change; ring outputs held still | the fine table, the node's readings and the code step of the ring as the top loads it, at the corner, the table moved onto the whole top's frequency |
| div | N = 16 + p latched at the div_out rising edge; psi integrates f / N and the dco's jump over N; div_out high from each whole psi for (8 + p mod 8) / N of the period, through the transistor divider's two output inverters | the dco stand-in; psi0 from the whole top's divided edges (tt) |
| divbuf, phbuf | a fixed tanh of the input, 300 mV of swing behind 200 ohm, 15 fF at the input | not fitted: their inputs are the dco stand-in's still outputs, so they carry no timing and only keep the top's wiring |

The fits run on the ring as the top loads it (`TOP_RING`): bias, the four divider buffers with their
6 fF stubs, circuits/div.sp at p = 12 on the first one, and the eight phase buffers into `lane_rc`. The divider itself is used because `divck_load` under-loads its buffer. With the fixture
the stand-in ran 4.96 MHz (137 codes) above the whole top at tt (doc/failures.md). The band search
reads five bands at fine 1024 and the two around the target at fine 512 and 1536. The fine table then
reads six codes over 511 around the estimate, on both sides of its nearest carry, and in the segment
that ends at that carry the binary node at 16, 32 to 112 units, each after 6 ns (15 ns for the first) in
a 2.5 ns window, and steps back to the first code. The loop model's quadratic through the node's
readings (`node_curve`), less its chord from none to 127 units, gives the stand-in's d1 to d7, the same
in every segment, because the logic's linear fine code bends the code to the node's shape: without
them the settling run at tt sat in x8 until its time-out and missed lock_typical (22.995 ps,
doc/failures.md). The model's side of agreement_pct takes the same readings as its binary node. Every
frequency the bench reads off the table (the whole top's offset, the preset for 2.875 GHz, the
transistor ring's offset) includes that bend (`bent_frequency`, `bent_code`; tests/test_loop_table.py).

`code_step` (meas/cycles.py) fits that last step. The count of ring crossings is a line over the window
before the change, and after it the line at the new frequency (read from 4 ns on) less a first-order
lag with a free jump at the change. The lag's time constant is dco_settle_ns. The jump is carried as
ring cycles per fine code, because the fit sees one step of 511 codes, and is printed as
dco_jump_fs_per_code (positive when a rising code moves the ring's phase ahead). The jump's size
depends on the time step (doc/failures.md), and the fit and the transistor runs share the 7 ps step.

The whole top runs open loop for 4.6 reference cycles at the band search's code (fine_trim), beside
the fine table, at every corner. Its ring's frequency from the third reference cycle on, against the
fitted table at the same code, gives standin_offset_codes (meas/cycles.py): the difference over the
table's mean step, positive when the fit runs high. The table is then moved by that difference
(standin_shift_mhz) for the settling run, and fine_preset is the moved table's code for 2.875 GHz.
The move is needed because the stand-in takes no bias, while in the whole top the detector's bias pin
moves the shared bias and with it the ring: with the detector replaced by a diode on ib_pd the whole
top reads the fit's frequency (doc/failures.md). At tt the same run then places the stand-ins on the
top's divided edges for the transistor run's alignment, which starts at fine_preset too.

Every deck with a transistor ring takes a 7 ps step and the settling deck 50 ps. The code lines hold
the logic's reset values in the operating point and through the bridges' first edge. The bench starts
at most two ngspice runs at once.

| figure | meaning |
|---|---|
| band, fine_preset | the band and the fine code the moved table gives for 2.875 GHz |
| fine_step_khz, beta_lsb, ki_lsb | the table's mean step over 511 codes, and the gains set from it |
| dco_settle_ns, dco_jump_fs_per_code | the ring's settling after a code change and its phase jump |
| dtc_lsb_ps, g_preset | the DTC's step between codes D_OFF and D_OFF + 128, and G's preset |
| f_top_ghz, standin_offset_codes, standin_shift_mhz | the whole top's frequency open loop at fine_trim, the fitted table's distance from it, and the move |
| standin_offset_ps, standin_spread_ps | at tt, the divider stand-in's placement on the top's divided edges |
| lock_error_ps, settled_cycle, settling_x1_cycle | peak error over the last 40 cycles, the cycle from which it stays within 15 ps, and the shift to x1 |
| count_errors, sign_errors, transistor_step_ps | the transistor run's periods off their modulus, corrections of the wrong sign, and its step |
| agreement_pct | the model against the transistor run, in percent of its step (below) |
| transistor_offset_khz | the transistor ring at fine_preset from 15 ns to its first code change, less the moved table there |

### Model against transistors

The loop model is run from the transistor run's state with `sprigmodel --step` (doc/model.md):
word 28.75, the band, fine_preset, G's preset, the gains the bench sets (beta, ki, a_sh = 1) and the x8
gear, with its first dtc_out edge transistor_step_ps late. The bench writes the model's parameter file
(`agreement_params.json` in the run folder) from its own readings at the corner and reads nothing of
bench model.

| model input | set from |
|---|---|
| fine table of the band | the six-point table moved onto the whole top's frequency, as the settling run takes it: the three lines it crosses as read, the binary node as read at 0 to 127 units in the segment that ends at the carry (which the model fits by its quadratic), the other lines at the mean of the three |
| DCO settling | dco_settle_ns as the first-order lag, with no delay |
| DTC | a straight line of dtc_lsb_ps through the delay read at D_OFF |
| other bands | the band's table scaled by the band search's five bands at fine 1024 (`fits.band_curve`), read only by the model's set-up |
| divider delay and high time | nominal 0.6 ns and 4.2 ns, which the placed first edge cancels |
| detector, noise | no offset and no noise, because the detector's switching point is taken off the transistor errors and the step response is noiseless |

The stand-in's phase jump is not carried over. The model's DCO has none, as in bench model's files, so
the comparison judges the model that gives the model's figures (doc/failures.md).

`agreement` (meas/cycles.py) takes the detector's switching point off each transistor cycle and
compares it with the model's error of the same cycle. The point is `switching_point` over the settling
run's last 40 cycles: the middle of the thresholds that leave the fewest of their decisions on the wrong
side of their errors (switching_point_ps, with the count of those left wrong in switching_wrong). The
mean of those errors, taken before, sits off the point where the limit cycle is lopsided: at tt with
the linear fine code it read 1.83 ps against a point of 1.12 ps, the model then turned a cycle before
the transistor run and agreement_pct read 54.7% (doc/failures.md).
agreement_pct is the largest absolute difference over the ten cycles, in percent of transistor_step_ps.
The measured frequency offset is removed where it acts, in the model's table: the table moved onto the
whole top (standin_shift_mhz) is moved again by transistor_offset_khz, so that the model starts at the
transistor ring's own frequency. Each decision follows the drift, and an offset taken off afterwards
would leave the model's decisions cycles away from the transistor run's. No straight line fitted over
the ten cycles is taken off, because bb holds one sign for most of them and a wrong kick then reads as
a line too. 10 kHz is 0.035 ps a cycle.

The figure is sensitive to the cycle at which bb first turns. Near that cycle the error is within a
picosecond or two of the detector's balance, and a model that turns a cycle early or late kicks the
other way for that cycle, which moves each later error by about twice the kick's phase step.

`make agreement-planted` checks that the figure can fail. It applies tests/faults/model_half_kick.patch
(a deliberate test bug: the model's step response writes half of beta) to a copy of the tracked files,
builds the model there, runs this bench at tt on the copy and requires agreement_pct above 20. It is a
recorded run, not part of CI.

### Results

From `signoff sim signoff/sprigclk.toml loop --corner CORNER` at commit 3a85ee3 (schematic), one corner
at a time on a shared 8-core host, the bench holding two cores.

| corner | band, fine_preset | fine step | settling, jump a code | standin_offset_codes | standin_shift_mhz | lock_error_ps | wall time |
|---|---|---|---|---|---|---|---|
| tt | 34, 1304 | 36.1 kHz | 0.94 ns, -22.6 fs | 0.69 | -0.025 | 9.29 ps | 9.5 min |
| ss_hot | 58, 1063 | 37.6 kHz | 1.20 ns, +6.85 fs | 16.96 | -0.638 | 9.43 ps | 7.2 min |
| ff_cold | 9, 741 | 33.8 kHz | 0.66 ns, -14.7 fs | -12.17 | +0.412 | 2.18 ps | 9.1 min |

At tt the transistor run counts no period off its modulus and no correction of the wrong sign, with a
15.5 ps step against the 20 ps asked. The jump is one change's, and at ss_hot it has the other sign.
Before these stand-ins the same bench gave 6.44, 9.58 and 5.75 ps (CI on a clean clone of d7d3890).

The model against the transistor run at tt comes from `signoff sim signoff/sprigclk.toml loop --corner tt
--out build/signoff/ag_tt` at commit 55405eb (schematic, the model on the bench's own parameter file).
The planted run is `make agreement-planted` on the same commit, in which the model writes beta 16 for
the bench's 33. Each took 11 minutes on two cores. Errors are in ps, the transistor run's with its
1.70 ps lock error taken off.

| cycle | transistors | model | difference | half-kick model | difference |
|---|---|---|---|---|---|
| 0 | 17.09 | 17.09 | +0.00 | 17.09 | +0.00 |
| 1 | 14.49 | 14.98 | -0.49 | 15.32 | -0.83 |
| 2 | 13.17 | 13.02 | +0.15 | 14.56 | -1.39 |
| 3 | 10.61 | 10.01 | +0.60 | 13.14 | -2.54 |
| 4 | 6.89 | 6.48 | +0.41 | 11.34 | -4.44 |
| 5 | 1.35 | 0.17 | +1.18 | 6.92 | -5.57 |
| 6 | -3.07 | -4.82 | +1.74 | 3.92 | -6.99 |
| 7 | -7.81 | -8.96 | +1.15 | 0.40 | -8.21 |
| 8 | -9.95 | -10.11 | +0.17 | -3.39 | -6.56 |
| 9 | -11.13 | -11.68 | +0.55 | -9.18 | -1.95 |

agreement_pct is 10.19% (model_agreement met, at most 20%), and 48.05% with the planted half kick, so
the figure tells the two models apart. transistor_offset_khz is -9.3 kHz. The transistors and the
model first lead at cycle 6 and the half-kick model at cycle 8. The same run gives a lock_error_ps of
5.35 ps, count_errors 0 and sign_errors 0 in band 33 at fine_preset 566.

At ss_hot and ff_cold the same bench at commit 01dc086 (`signoff sim signoff/sprigclk.toml loop
--corner C`, schematic) counts no period off its modulus and no correction of the wrong sign, with
steps of 17.94 and 21.27 ps. That commit's model took the table moved onto the whole top alone, and gave
agreement_pct 62.99% at ss_hot and 23.77% at ff_cold, with transistor_offset_khz -234.85 and -77.27.
The same model runs on the same transistor records with that offset also removed, as the bench now
does, give 90.37% at ss_hot and 14.90% at ff_cold. At ss_hot the model trails from the first cycle
(-1.19 ps against +1.33 ps in cycle 1, 16.2 ps apart at cycle 6). The cause is in the model's start:
its first printed cycle already acts on a decision taken before the placed edge, which reads 1 at
ss_hot whatever the step's size or sign (steps of -10 to +30 ps, G from 2300 to 2600) and 0 at tt and
ff_cold. Its first kick then goes 14 codes down, and its code trails the transistor run's by about a
cycle (1097, 1109, 1117 against 1107, 1116, 1122). model_agreement stays pending there until the
model's start is mended.

## DCO tuning (dco_tune, dco_fine)

Both decks run the ring of `benches/dco_rig.sp`, which carries every load the ring sees: the four
divider clock buffers (the first drives the divider, the others are its biased replicas, each ending in
`divck_load`), the eight phase buffers, 10 fF of route on each ring node, and the bias block feeding
every ib pin. Each phase buffer drives `lane_rc`, the linear fit of four lane samplers' input admittance
(`lane_load`, on the bench's own supply vddl). In a one-off 14 ns run of the rig at tt (schematic,
band 34, fine 1024, once with each load) `lane_load` itself took twice as long and read the ring
2.8 MHz (0.1%) lower. The fit is made at tt, and the phase
buffers pass the lanes' corner shifts to the ring at that scale. The code lines are sources behind
1.2 k and 30 fF of route, which gives the logic's 80 ps edges.

Each deck is one transient (trap, 7 ps maximum step). The ring starts from a kick on stage 0, because a
symmetric ring can rest at its DC point, and the control loop pauses it, alters the code sources and
resumes, so no code restarts the oscillator. Each code holds for a settle time, and its frequency is
then the least-squares slope of the o0 rising crossings over a window. Each crossing of o0p - o0n is
placed by inverse cubic interpolation through the four points around it. A window with fewer than
three crossings voids the run and sets its judged figures to fail.

The 7 ps step reads every frequency about 0.2% low (the trapezoidal rule's phase error: 0.12% below a
5 ps step at 2.85 GHz, which itself reads 2.3 MHz below a 2.5 ps step at 2.76 GHz). Steps and overlap
shares move by that share only. With both parts in one deck, a 5 ps step took over 45 minutes at ff_cold
beside the other sign-off benches and a 7 ps step 38 minutes, so the tuning curves and the fine steps
are two decks that run side by side.

The settle times come from per-cycle frequency records of the bench at tt. About 1% of the move is left
after a band step (0.4 MHz of a 27 MHz step) and about 1 kHz after a 1-LSB or carry step. On the
thermometer staircase 0.7% of each line's step is left, the same for every line, so the differences of
successive windows keep the line weights.

| move | settle | window |
|---|---|---|
| band step (fine code held) | 0.8 ns + 0.4 ns per doubling of the band units switched (3.2 ns for the 63-unit carry) | 3.15 periods, at least 0.8 ns |
| fine code to 0 or 2047 in a band | 8 ns | 3.15 periods, at least 0.8 ns |
| first window after the kick | 1.5 ns | 2.5 ns (a 1.5 ns window held under three crossings at ss_hot, where band 0 runs at 1.68 GHz) |
| dco_fine's band search (fine 1024) | as a band step | 2.5 ns (a window of 3.15 periods of the last band read held two crossings at ff_cold after the 16 to 8 band move) |
| fine codes 2047, 1984, 1920, 1919 | 6 ns | 3 ns |
| fine codes 2046, 2047 of the top triple | 5 ns | 3 ns |
| thermometer staircase | 4 ns | 2.5 ns |

**dco_tune** measures all 64 bands at fine 0 (band 0 up to 63) and then at fine 2047 (63 down to 0).

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz | lowest and highest frequency of the chain of overlapping bands that holds the band used for 2.875 GHz |
| overlap_min | least overlap of adjacent bands over all 63 pairs, (f(b, 2047) - f(b+1, 0)) over the larger of the two fine ranges |
| band_2875 | the band whose fine range holds 2.875 GHz with the most room on both sides |
| band_step_mhz, fine_range_mhz | from that band to the next at fine 0, and its fine range |
| failed_windows | windows with fewer than three crossings |

It also prints the curves as `curve band f0_ghz f1_ghz` lines.

**dco_fine** finds the band by a binary search at fine 1024: band bits 5 to 0, each kept while the ring
stays below 2.875 GHz, give bl, the highest band below 2.875 GHz there. The four bands bl-1 to bl+2
(inside 0 to 63) are measured at fine 0 (up) and at fine 2047 (down). Because the bands' frequencies
rise with the code, the one of these with the most room on both sides is dco_tune's band_2875. The fine
codes then run from the top down: 2047, then 2046 2047 2046 (the binary node's top step), 1984 and 1920
(its halves), 1919 1920 1919 (the carry into the last thermometer line), then 1792, 1664 and so on to
0, one thermometer line at a time.

Every fine code step moves PMOS units of the sixteen identical attenuation nodes. A step is the net
weight of the units moved at their unit counts n (units on the node), and a unit weighs most at small n,
where the node's capacitance is smallest. With s the node's capacitance at n = 0 in units, the unit from
n to n-1 weighs 1/((s+n)(s+n-1)). The binary node's halves (1920 to 1984 is n 128 to 64, 1984 to 2046 is
n 64 to 2) give rr = (s+128)/(s+2), hence s and the ratio of the top unit to the node's mean unit,
rho = (s+128)/(s+1). The largest step is then the largest thermometer step (a line fitted to the
fifteen, taken at the top one) / 128 x rho, which is fine_step_model_khz. Two direct 1-LSB steps check
it, each the middle window of an A-B-A triple against the mean of its two A windows, so that a linear
drift cancels:

- the carry into the last thermometer line (1919 to 1920), where 128 units leave the last thermometer
  node as 127 enter the binary node, so its net is the top unit (n 1 to 0), the largest unit of the
  code range, at the top of the band (fine_step_carry_khz);
- the binary node's top step (2046 to 2047, n 2 to 1: fine_step_top_khz).

fine_step_max_khz is the largest of the three. The other fourteen carries pair other thermometer nodes
(on other ring nodes) with the binary node and are not measured. A 1-LSB step is 1.2e-5 to 1.5e-5 of
the frequency. At a 5 ps step the cubic crossings resolved a 3 ns window to about 1 kHz, and runs of
the same steps with other histories, settle times and windows agreed within 3 kHz.

| figure | meaning |
|---|---|
| fine_step_max_khz | largest fine step in the band used for 2.875 GHz |
| band_2875, fine_range_mhz, fine_step_avg_khz | the band, its fine range and mean step |
| therm_step_mhz | mean thermometer step |
| fine_step_model_khz, fine_step_carry_khz, fine_step_top_khz, rho | the three estimates above and the top unit's ratio |
| fine_drift_khz | f at 2046 in its second window less its first, 16 ns apart: the band's settling tail and any drift, which the A-B-A means cancel to first order |
| dco_mw | the DCO's vddh and vdd power over the window at fine 1024 (the bias block's 100 uA reference is not in it) |
| failed_windows | windows with fewer than three crossings |

It also prints `curve band f0_ghz f1_ghz` for the four candidate bands and `fine code f_ghz df_khz`
lines, with df from the fine-0 window so that 1-LSB steps show.

**dco_ends** (`benches/dco_ends.sp`, the crossings' DCO bench, doc/crossings.md) reads bands 0, 1,
31, 32, 62 and 63 at fine 0 going up and at fine 2047 coming down, with dco_tune's rig, settle times,
windows and crossing fit. Coming down, a band's window is 3.15 periods of the lower of the last reading
and its own reading at fine 0, because a band can lie far below the one read before it.

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz | band 0 at fine 0 and band 63 at fine 2047 |
| overlap_low, overlap_mid, overlap_high, overlap_min | the overlap of bands 0 and 1, 31 and 32, 62 and 63, as dco_tune takes it, and the least of the three |
| range_low_mhz, range_high_mhz | the fine range of bands 0 and 63 |
| failed_windows | windows with fewer than three crossings (a run with any sets the judged figures to fail) |

## DTC (dtc)

`benches/dtc.sp` drives the DTC from a stand-in for the divider's CMOS output stage, loads it with the
detector's input and 10 fF of wire, and writes one code a reference period, 7 ns after the previous
rising edge. It holds the whole table (`make r6`, with the gain-offset fit of `benches/dtc_fit.py`).
The sign-off bench `dtc` reads only what row dtc_range needs, in `benches/dtc_range.sp`: the same
fixture, loads and code timing through codes 0, 0, 255, 255 and 0, with range_ps the delay at the second
255 less that at the second 0, and settle_ps the last 0 against the second. At tt, ss_hot and ff_cold
it gives 479.75, 579.68 and 448.78 ps, as the whole table does (`signoff sim signoff/sprigclk.toml dtc`
at each corner, schematic), in 5 s a corner, where the whole table took 7.2 to 7.8 minutes in CI
(clean clone of d488d2c). The table that the loop model reads, and
its INL over the codes used, come from bench model.

## HBT stress (stress)

`benches/stress.sp` runs every block together, wired as `circuits/sprigclk_analog.sp` wires them
(`tests/test_stress.py` holds the deck to the same instances, nodes and wire loads, the switched ring
nodes below read as the ring's), with the lanes as
`lane_rc`. The DCO is at band 34 and fine 1024, the DTC at code 4, the reference receiver takes the
50 ohm bench source, and p goes from 11 to 12 at 36 ns, so every 2/3 cell's swallow gate holds both
levels of its p bit in the window. ngspice finds no operating point for the whole top, so the bias
and the DCO start on the full supplies, where their operating point is found with the rest unpowered,
and every other block starts from copies of the supplies ramped from 0 in 2 ns, as in the divider
benches; from a ramp the bias would take 0.55 to 0.75 us to settle and the DCO's mirror-line filter
(50 k, 20 pF) several more. With the detector on the full supplies as well the operating point was not
found at tt with vddh 2.625 V and 125 C. The buffers take the ring's nodes through switches that close
at 2.5 ns, once vrh is up (1 ohm closed; open, the buffers' inputs are held on vrh through 1 k):
connected from time 0, the ring's 2.4 V forward-biased the unpowered buffers' base-collector junctions,
saturated the ring's tails at the operating point and, at ff_cold, left ngspice no first time step
(doc/failures.md). The record that is judged runs from 35 ns to 61 ns. By 35 ns the ring's tails have
heated (their Vce falls by 50 mV with a time constant near 4 ns) and the detector's cascode bias has
settled: its time constant is about 6 ns, and at 25 ns it still read 30 mV of Vce high at ss_hot with
vddh 2.625 V. The 26 ns hold two reference cycles and two divider periods at every corner (trap, 7 ps
maximum step, 2 to 4 minutes a corner on one core).

The deck writes that window as a binary raw file with every node voltage and the base currents of the
bias devices: the mirror references of every block, the divider's vref device, the detector's cascode
bias diodes, the DCO's vxb follower and the bandgap core. `benches/stress_vce.py` then reads the run's
netlist (`meas/stress.py`): it follows the subcircuits down from each top-level instance of a block,
takes each `npn13G2`'s collector and emitter as the flat node names ngspice gives them, and finds the
largest difference over the record. A block with HBTs that shows none, a node without a vector, a
base current for a device not in the netlist or missing from the record, and a short or garbled raw
file fail the bench.

| figure | meaning |
|---|---|
| vce_bias_v, vce_dco_v, vce_divbuf_v, vce_phbuf_v, vce_div_v, vce_bbpd_v | largest collector to emitter voltage of the block's HBTs over the window (the DTC and the reference receiver have none) |
| vce_max_v | the largest of those |
| ib_DEVICE_ua | mean base current of each bias device (ib_xdiv_xqvr_ua for xdiv.xqvr) |
| ib_bias_min_ua, base_reversed | the smallest of those, and the number below zero |
| f_dco_ghz, div_cycles, ref_period_ns | ring frequency over 40 cycles, the first whole divider period in ring cycles, the reference period |

The log lists every device above 1.5 V. Figures from the schematic, `signoff sim benches/review.toml
stress --corner C` with the `--at` overrides named (at the rule's condition, `make stress`):

| run | vce_max_v | largest at | base_reversed |
|---|---|---|---|
| ff_cold, vddh 2.625 V, 125 C | 1.563 | detector cascode | 0 |
| tt, vddh 2.625 V, 125 C | 1.564 | detector cascode | 0 |
| ss_hot, vddh 2.625 V | (1.545) | detector | 0 |
| tt | 1.744 | detector, second CML-to-CMOS follower | 0 |
| ss_hot | 1.506 | detector, second CML-to-CMOS follower | 0 |
| ff_cold | 1.899 | detector, second CML-to-CMOS follower | 0 |

At ss_hot with vddh 2.625 V div_out stays low in the record, so signoff takes no figure from that run
(read from its raw file by hand here; doc/failures.md). At ff_cold with vddh 2.625 V and 125 C the
blocks read 1.063 V (bias), 1.372 V (DCO), 1.450 V (divider buffers), 1.492 V (phase buffers),
1.496 V (divider) and 1.563 V (detector). The smallest bias device base current is 0.012, 0.034 and
0.004 uA at tt, ss_hot and ff_cold (the detector's cascode bias diodes); the divider's vref device
reads 0.058, 0.140 and 0.017 uA.

## Power (power)

`benches/power.sp` runs every block together with the instances, nodes and wire loads of
`circuits/sprigclk_analog.sp`, as the stress bench does (`tests/test_power.py` holds it to the top),
but every block has its own supply sources at the corner's vddh and vdd. These are the bias, the DCO,
each of the four divider clock buffers and eight phase buffers, the divider, the DTC, the detector and
the reference receiver. A block's power is then the power that its own sources deliver. The current of
a bias output flows from the bias block's supply into the block it feeds, so it is counted once, in the
bias. The lanes' `lane_rc` loads sit on their own supply vddl and are not counted. Neither are the
source that holds the buffers' inputs until the switches close, the logic's code lines and the
reference source, which also drives the reference receiver's 50 ohm termination.

The codes are those of lock near 2.875 GHz at tt: band 34, fine 1024 and DTC code 128. p follows the
word 28.75 (12, 13, 13, 13 over and over) from an XSPICE ring of four states that steps 5 ns after each
div_out rising edge, as the logic writes p 3 to 7 ns after the edge. The reference is 100 MHz. The start-up is the stress bench's: the bias and the DCO start on the full supplies, the other
blocks' sources ramp from 0 in 2 ns, and the ring's nodes are switched onto the buffers at 2.5 ns.

The record runs from 24 ns. A chain of five flip-flops armed at 25 ns stops the run 0.5 ns after the
fifth div_out rising edge from 25 ns (at 150 ns at the latest). `benches/power_post.py`
(`meas/power.py`) takes the four whole divider periods that start at the first div_out rising edge
after 25 ns, which hold the p pattern once. Each source's power is minus the mean of its node voltage
times its current over them. The moduli in the window, counted as the ring's rising crossings between
div_out edges, must be 28, 29, 29 and 29 in some order. The post also reads the run's netlist. Every
block must be there with its number of copies, and every supply port must sit on a node that exactly
one source drives against ground and that no other instance reaches. A missing vector, a block that
draws no power or gives power back, and a short or garbled raw file fail the bench.

In a one-off 100 ns run of the deck at tt (record from 10 ns, schematic) the total over each divider
period from 13.8 ns to 93 ns stayed between 38.00 and 38.11 mW, rising slowly with the detector
(1.864 to 1.890 mW) and the divider (6.18 to 6.23 mW), so the window from 25 ns is settled to about
0.2%. With these codes the ring runs 2.92 GHz at tt, 2.38 GHz at ss_hot and 3.53 GHz at ff_cold, so at
the two extremes the divider's edges drift against the reference. The detector's power then moves by
up to 0.1 mW (ss_hot) and 0.2 mW (ff_cold) from one divider period to the next, and the dynamic part of
every CMOS block follows the ring's frequency and not that of lock. The row is judged at tt only.

| figure | meaning |
|---|---|
| power_BLOCK_mw | the block's power from both supplies, BLOCK one of bias, dco, divbuf, phbuf, div, dtc, bbpd, refbuf (divbuf and phbuf summed over their copies) |
| power_BLOCK_vddh_mw, power_BLOCK_vdd_mw | the two supplies' parts, for the blocks on both |
| power_divbuf_max_mw, power_phbuf_max_mw | the largest copy |
| total_mw | every block, the lanes apart (row power) |
| window_start_ns, window_ns | the window |
| f_dco_ghz, modulus_mean | the ring's frequency over the window, and the mean modulus (28.75) |

power_dco_mw is the DCO's own power. The reference current that the bias block feeds it is counted
in power_bias_mw, and dco_fine's dco_mw leaves it out too. The log lists every instance's power by
supply.

### Results

From `signoff sim benches/review.toml power --corner C` (`make power CORNER=C`) at commit 5aab24a, on
the schematic, one thread a run, two runs at most at once on a shared host. They took 3.3, 3.0 and 5.3
CPU-minutes at tt, ss_hot and ff_cold. Power is in mW, and the budgets apply at tt.

| block | budget at tt | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bias | 2 | 1.761 | 1.563 | 2.008 |
| DCO | 13 | 12.791 | 10.697 | 14.986 |
| divider clock buffers, four (largest) | 0.75 each | 2.507 (0.627) | 1.821 (0.456) | 3.252 (0.813) |
| phase buffers, eight (largest) | 1.75 each | 12.795 (1.599) | 8.983 (1.123) | 16.786 (2.098) |
| divider | 7 | 6.214 | 4.835 | 7.597 |
| DTC | 0.5 | 0.075 | 0.055 | 0.102 |
| detector | 2 | 1.873 | 1.552 | 2.225 |
| reference receiver | 0.5 | 0.042 | 0.030 | 0.079 |
| total | 42 | 38.057 | 29.536 | 47.036 |
| ring frequency (GHz) | | 2.920 | 2.384 | 3.529 |

Every block is inside its budget at tt. The total is 3.9 mW under the 42 mW that leaves 3 mW of the
45 mW for the logic and its wiring. Nearly all of the power comes from vddh. The bias and the DCO draw
under 0.001 mW from vdd and the buffers have no vdd pin, while the divider takes 0.139 mW and the
detector 0.073 mW from it at tt. At ff_cold the total of 47.0 mW comes with supplies 5% above typical
and the ring at 3.53 GHz.

## Phase spacing (phases)

`benches/phases.sp` runs the ring with every load the top gives it, wired as
`circuits/sprigclk_analog.sp` wires them and with the top's route estimates (`tests/test_phases.py`
holds the deck to the same instances, nodes and wire loads). The bias block feeds every ib pin, the
four divider clock buffers and the eight phase buffers hang on the DCO, and each phase buffer drives
`lane_rc` on the lanes' own supply vddl, which follows vddh. The divider buffer drives `divck_load`
and ib_div and ib_pd end in diode fixtures. With `circuits/div.sp` on the divider buffer ngspice found
no operating point for 5 of the first 10 mismatch samples at tt, while at tt without mismatch the
divider moved no spacing by more than 0.002 ps and left the period unchanged.

The fine code is 1024, which takes one thermometer line out on each ring node, so the fine bank loads
the eight nodes alike. The band is the one nearest 2.875 GHz at that code, chosen in the deck from the
corner's vdd: 33 at tt, 51 at ss_hot and 11 at ff_cold. Band 34 read 2.918 GHz at tt and 2.384 GHz
at ss_hot in a first form of the deck, with the divider.

The operating point is found with the ring level, and a 300 uA pulse of 80 ps into o0n at 0.1 ns
starts it. The spacings then settle within 0.01 ps by 3 ns (per-period records from time 0 at tt and
ss_hot), while the period still creeps by 0.15% (tt) to 0.3% (ss_hot) over the next 20 ns as the
devices heat. The record runs from 6 ns to 13 ns (trap, 7 ps maximum step), and one run takes 10 to
15 s of CPU on one thread at any corner. Against a 3.5 ps and a 2 ps step the 7 ps step moved no
spacing of a mismatch sample (seed 7) by more than 0.006 ps, although it read the period 0.24% long.

`benches/phases_spacing.py` (`meas/phases.py`) places each phase's rising differential zero crossings,
v(phKp) - v(phKn), by the inverse cubic through the four points around each. The window opens at ph0's
first crossing in the record and holds 16 periods of ph0, whose mean is T. Settled spacings vary by
under 0.01 ps from period to period, so 16 periods are enough. In every period each of ph1 to ph7 must
cross once and in order. This also checks the phase order: xpb4 to xpb7 take stage k's nodes swapped,
so ph(k+4) rises when ok falls, half a period after phk. Spacing K is the mean time from phK's crossing
to ph(K+1)'s (ph7 to the next period's ph0), so the eight add up to T. A missing, extra or out-of-order
crossing, a short record and a garbled file fail the bench.

| figure | meaning |
|---|---|
| spacing_err_ps | largest deviation of any spacing from T / 8 |
| worst_pair | the K of that spacing |
| spacing_K_ps | mean time from phK's crossing to ph(K+1)'s, K = 0 to 7 |
| period_ps | T |
| band | the band the deck took |

### Results

From `signoff sim CONFIG phases --corner tt --samples 20` and `--corner ss_hot,ff_cold --samples 0`,
CONFIG holding `signoff/sprigclk.limits.toml` and this bench's entry (deck `benches/phases.sp`, post
`python3 benches/phases_spacing.py`), at commit 6a056fc, schematic. The mismatch samples are signoff's
fixed seeds 1 to 20.

| run | band | period | spacing_err_ps | worst pair |
|---|---|---|---|---|
| tt | 33 | 346.20 ps | 0.026 | 3 |
| ss_hot | 51 | 348.26 ps | 0.028 | 7 |
| ff_cold | 11 | 348.47 ps | 0.022 | 3 |
| tt, 20 mismatch samples | 33 | 345.08 to 351.35 ps | 2.65 to 4.78 (mean 3.42, sigma 0.59) | 0 to 7 |

Row phase_spacing_corners is met at every corner. Row phase_spacing is missed: samples 5, 8, 14 and
18 read 4.12, 4.78, 4.42 and 4.20 ps, on pairs 5, 1, 7 and 7.

Copies of six sample decks (1, 2, 5, 8, 14 and 18) that also recorded the ring nodes split each
spacing error into the ring's own part, from the crossings of ok (rising for phk, falling for
ph(k+4)), and the difference of two phase buffers' delays from ring crossing to output crossing. The
eight buffers' delays (24 ps) spread with a sigma of 1.1 ps. In sample 8 the buffers give -2.75 ps of
pair 1 (xpb2 against xpb1) and the ring -2.03 ps, and in samples 5 and 14 the buffers give -3.20 ps of
pair 5 and +2.59 ps of pair 7. Sample 18 is the ring's alone: its nodes read -4.15 ps on pair 3 and
+4.20 ps on pair 7, the two spacings across the crossover from o3 to o0. With the kit's mismatch
taken off the phase buffers' pair devices (mm_ok=0 on xq1 and xq2 in a copy of the cells, seeds 1 to
8), the buffers' delay sigma falls to 0.42 ps, with it off their load resistors to 0.84 ps, and with
both to 0.07 ps, where the worst of the eight runs is 2.46 ps, 2.35 ps of it from the ring. The kit draws every
HBT's emitter area with a 10% sigma whatever its Nx.

## Phase buffer (phbuf)

`benches/phbuf.sp` drives one phase buffer (xpb1) from stage 1 of the DCO, with every other load of
the ring wired as in the top: the bias block, the divider buffers (xdb0 into `divck_load`), the other
seven phase buffers into `lane_rc`, and the codes of the phases bench. The buffer under test has its
own vddh source, takes its ib from the bias block through an ammeter and drives `lane_load`, the four
lane samplers on transistors. The figures come from the eight ring periods after 10 ns (trap, 2 ps
maximum step). Before, the bench drove the buffer from a fixture, a ring stage's loads with 1 mA
switched between them at 2.875 GHz, which gave 0.4 V a side where the ring gives 0.354 V.

| figure | meaning |
|---|---|
| edge_2080_ps | 20-80% time at the lane sampler bases, worst of rise and fall on both sides |
| swing_v | single-ended swing at the sampler bases, the smaller side |
| delay_ps | input crossing to sampler-base crossing, mean of both directions |
| power_mw | the buffer's vddh current and its ib, times vddh |
| cin_ff | input capacitance a ring node sees, the fundamental of the input current over that of the input voltage at the ring's frequency |
| in_swing_v, f_ghz | single-ended swing of the ring node at the buffer's inputs (the smaller side), and the ring's frequency |

From `signoff sim benches/review.toml phbuf --corner tt`, schematic: the fixture at commit aa2f519,
the ring at commit 6a056fc.

| drive | edge_2080_ps | swing_v | delay_ps | power_mw | cin_ff | input swing |
|---|---|---|---|---|---|---|
| fixture, 2.875 GHz | 44.99 | 0.1708 | 20.81 | 1.686 | 5.75 | 0.4 V |
| ring stage 1, 2.895 GHz | 46.55 | 0.1724 | 22.56 | 1.684 | 6.16 | 0.354 V |

The ring's smaller and slower drive adds 1.6 ps of edge and 1.7 ps of delay, and the input reads
0.4 fF more. The output swing is set by the tail and the loads, so it and the power hardly move.

## Noise (noise, and the noise part of model)

`benches/model_noise.py` gives the noise parameters of the model's parameter file (the `noise` block
and the detector's `noise_rms_s`). Bench `model` calls its `measure`, and `make noise` runs it alone at
one corner (bench `noise` of `benches/review.toml`, which no row reads). Every figure is an estimate
from sensitivities and device noise: ngspice has no periodic noise analysis and its devices are silent
in a transient. `measure` returns the `noise` block, the detector's figure and a note on each figure,
and writes the intermediate values to `noise_details.json`; run alone, the bench writes all of them to
`noise.json` and prints them.

### DCO

The ring runs with every load the loop bench gives it (bias, the divider buffer and its replicas, the
phase buffers into `lane_rc`) at the band and fine code that hold 2.875 GHz. Bench `model` passes its
own; run alone, the bench takes them from the loop bench's band search.

The impulse sensitivity function (ISF) of o0p comes from two transients that start from the same kick.
One carries 48 triangular charge kicks of 2 fC (10 ps wide) into o0p, 3 cycles and 1/48 of a cycle
apart, with alternating signs; the other has the same source at zero, so both runs take the same time
points. The differences of their o0 rising crossings then hold only the kicks' shifts, free of the
ring's slow frequency creep after its start and of the 7 ps step's own phase error. A least-squares
staircase through the differences, leaving out the first crossing after each kick, gives each kick's
phase shift, and the shift over the kick's charge is the ISF in rad/C. Gamma is that times q_max, the
node's capacitance at f0 times half its swing.

The noise sources come from `.noise` at 32 even bias points of one cycle of the unkicked run, the eight
ring nodes held there by ideal sources whose currents H sources read. Three sweeps a point, into o0p,
into o0n and into their difference, give every noise element's own part, which the estimate weights by
the ISF as a white term at f0, a slow term (the low-frequency density less its 1/f part, which carries
the bias line's noise into all four tails at once) and a flicker term. doc/noise.md gives the method,
its limits, the check of 16 points against 32 and the figures by source group. The operating point of
each point starts from the first point's node voltages where a probe shows that they solve without
gmin stepping (tt and ff_cold); at ss_hot they make it worse, and every point's op takes gmin stepping.

### Reference receiver, DTC and detector

Each time noise is the output noise of a static point with the timing node at its threshold, over the
low-frequency gain from the timing node and over that node's slew in a transient of the DTC (driven by
the divider's output stage, code 128), the receiver and the detector. The output noise is integrated
from 10 kHz to 100 GHz, past every node's own pole: every edge samples it, so all of it folds into 0 to
50 MHz. The 10 kHz to 50 MHz part of the unfolded spectrum is printed beside each figure.

| figure | timing node and threshold | output | static point |
|---|---|---|---|
| ref_jitter_rms_s | refbuf a, inv1's threshold | x1 | self-biased |
| dtc_noise_rms_s | DTC ns, the comparator's threshold | nc | div_out high; ns held at the threshold by a noiseless current equal to the ramp's |
| bbpd noise_rms_s, data | dtc_out, where flag D's output sits at vdd/2 | master latch, mp - mn | both edge flags held at their set, both pins at that level |
| bbpd noise_rms_s, clock | ref_ck, where flag R's output sits at vdd/2 | master clock, ckp - ckn | as above |

The detector's figure is the root-sum-square of its data and clock paths. Its edge flags are latches, so
at a static point the pins reach the converters only with each flag held at its set: in a copy of the
flag the pulse's delayed input and the latch's clear side are tied high, and pin, sb and q form a chain
of two gates (`flags_set`, tested in `tests/test_noise.py`). The pins' level is found by bisection of
operating points (0.557 V at tt, 0.525 V at ss_hot). The chain's low-frequency gain refers its output
noise to the pin, so a stage's own noise above the chain's bandwidth is left out. The detector reads
7.3 fs (data) and 7.2 fs (clock) at tt and 13.0 and 12.4 fs at ss_hot, folded (runs bn and ss,
schematic), and the table below gives their root-sum-square. The receiver's later
inverters, the DTC's input and output buffers and the reference source's own noise are left out.

### Checks

`tests/test_noise.py` holds the reduction to known answers: shifts from crossings with a known ISF
(with and without the unkicked run, both signs), L(f) of a parallel LC tank against the textbook
kT / (C^2 A^2 R (2 pi f)^2), the corner of one node against f_1/f (Gamma_dc / Gamma_rms)^2, time noise
of flat and 1/f spectra, and garbled logs and tables, which fail. It also runs an LC oscillator (tanh
negative conductance) through ngspice with 20 kicks, whose ISF is cos(x) / (C A): the measured Gamma_rms
is 0.701 against 0.707, Gamma_dc -0.0001, and each point lies within 0.01 of cos(x).

### Results

From `make noise` at each corner (`signoff sim benches/review.toml noise --corner CORNER`), schematic,
the lanes as `lane_rc`. Every figure is an estimate from sensitivities and device noise. Time noise is
given folded (10 kHz to 100 GHz), with the unfolded 10 kHz to 50 MHz part in parentheses.

| corner | f0, band, fine | L(1 MHz) | 1/f^3 corner | Gamma_rms, Gamma_dc | reference | DTC | detector |
|---|---|---|---|---|---|---|---|
| tt | 2.8756 GHz, 34, 1190 | -84.45 dBc/Hz | 7.2 kHz | 0.212, -0.0019 | 64 fs (41) | 187 fs (178) | 10.3 fs (9.4) |
| ss_hot | 2.8735 GHz, 58, 856 | -81.84 dBc/Hz | 13.3 kHz | 0.206, -0.0016 | 73 fs (46) | 265 fs (255) | 18.0 fs (16.6) |
| ff_cold | 2.8746 GHz, 8, 1340 | -87.06 dBc/Hz | 5.4 kHz | 0.223, -0.0008 | 59 fs (38) | 157 fs (146) | 6.4 fs (5.8) |

The table is from commit 4b8cb29. The DCO's phase noise at 1 MHz is 4.9 to 8.2 dB above the plan's
budget at every corner, the bias line's part of it the largest (doc/noise.md). The DTC's figure is mostly the
1/f noise of its comparator.

The bench took 211 s at tt, 408 s at ss_hot and 218 s at ff_cold, one corner at a time beside one other
run (band search 42 to 46 s, which bench `model` skips by passing its own band and fine code; ISF kicks
94 to 130 s). At ss_hot each of the 96 operating points of the ring's noise takes gmin stepping
(1.8 s), so that part takes 176 s there against 36 s at tt and 25 s at ff_cold, and the detector's
decks 88 s against 15 to 25 s. At ss_hot the bench is over the 4 minutes it is meant to take.

## Logic (logic)

`benches/logic.sh` runs the logic bench on the model and the reset test in Icarus, and prints
`failures` (the failed checks of both) and `reset_unknowns`. It exits non-zero only when a simulation
can't run: the model does not build, a program stops before its verdict, or the reset test does not
compile. The parameter file is `tests/cases/model_tt.json`, written by `benches/model.py` at tt from
the schematic (its notes give the run); `LOGIC_PARAMS` names another.

### Logic bench

`build/model/logicbench PARAMS.json [--seed N] [--only cold|relock|drift|status|alarms|fail]` is built
by `make model` from the model's own sources. It drives the Verilated `sprig_core` only through the
register bus, as bring-up code would: FCW, GAIN (the model's gains for the word) and CTRL = run with
x32, LMS, calibration, dither and loss of lock on, then STATUS reads. Lock, the band lines and the
sequencer state are also watched on every reference cycle. It prints a PASS or FAIL line a check and
`failures = N`.

| check | passes when |
|---|---|
| cold start, 28.0, 28.75 and 29 + 63/64 at divider phases 0, 1/4, 1/2 and 3/4 (12) | lock within 20 us, then STATUS reads lock in state 8 without fail or no_band, the band within one of the nearest, and the code within 1 MHz of the word |
| relock, four phases (4) | locked at 28.75 and held 5 us, a write of 28.85: lock falls within 1 us and returns within 10 us of the write, and STATUS reads lock within 1 MHz of the new word |
| drift at 28.0 and 28.75, 20 MHz in 1 ms either way (4) | every fall of lock lies within four cycles of a band change and ends within 10 us, with no search or fail, and lock without d_sat at the end |
| status across fine 511/512 (1) | every snapshot holds a fine code that the lines carried during its transfer, band 34 and a state of 6 to 8 |
| false alarms at 28.0 and 28.75 (2) | no fall of lock and no lol_seen over 2 x 10^6 locked cycles with noise |
| calibration that can't succeed (2) | word 20.0: fail with no_band within 30 us, held, and a later write of 28.75 locks within 20 us. DTC step of 1.2 ps: fail within 300 us, d_sat seen in a STATUS read before it, held |

The status check starts in manual at band 34 with PRESET fine 511 and the word at the model's
frequency for fine 511.5, so the code crosses 511/512 (every bit but the top one changes) on most
cycles. A manual start has no divider reset, so the ring's phase is set on entering acquisition, as an
initial condition. STATUS is read 200 times at each of 50, 80 and 137 MHz with the bus clock's first
edge moved before every read. At least a tenth of the reads must span the crossing, and at least 20
must return each of 511 and 512, or the check fails. With a copy of `apb_regs` whose snapshot took the
low nine bits of fine one clk edge after the top two (a planted fault outside the repository), 114 of
the 600 reads were torn, the first reading 2 against codes 508 to 515.

The false-alarm rate of the loss-of-lock tests is one in 10^8 reference cycles at typical. Over the
2 x 10^6 cycles of each word that rate expects 0.02 false alarms, so none is allowed: one would be 50
times the rate.

The DTC of the second failing case is the parameter file's table with its slope scaled by 0.64 (1.88
to 1.2 ps a code), so G would need 289, above its limit of 250.0. Word 20.0 is 2.0 GHz, under band 0
(2.11 GHz at fine 0 at tt). The no_band bit stays set after the word write until the next run.

### Reset test

`tests/rtl/tb_core_reset.sv` (also in `make test`) drives every input of `sprig_core` from time 0:
paddr and pwdata carry known junk between transfers, bb a new random sign each cycle, and pclk (80 MHz)
and ck8 (360 MHz) are unrelated to clk. All 76 output bits (prdata, pready, pslverr, cb, ft, fb, p, d,
div_rst and lock) are sampled half way through every period of clk and of pclk, from the second edge of
each clock in the first reset to the end, and `reset_unknowns` is the number of unknown bits over all
samples. Both resets are asserted together for four clk cycles, four times: at power-up, in the band
search during a STATUS transfer, in a manual run with the gain loops and loss of lock on (state 6), and
during a write. After each, CTRL to TUNE read their reset values (STATUS, which moves with the search, is read for
known bits), 0x24 and 0x06 answer with pslverr,
and div_rst and lock are low. A `dtc_ctrl` without the reset of d gave 32 unknown bits, and an
`apb_regs` without the reset of its snapshot gave 804 and a stale STATUS2 (copies outside the
repository).

### Results

From `signoff sim signoff/sprigclk.toml logic --corner tt --out build/signoff/lbench` with the logic
of commit 433d006, the model on `tests/cases/model_tt.json` (schematic, tt), seed 1: 28 to 34 s on one core
with the model already built, and 85 s with its build from clean.

| check | result |
|---|---|
| cold start, 28.0 | lock at 10.73 to 14.87 us, band 31 |
| cold start, 28.75 | lock at 8.21 to 10.49 us, band 34 |
| cold start, 29 + 63/64 | missed: lock at 14.99 and 11.68 us at phases 1/4 and 3/4, no lock in 20 us at 0 and 1/2, which are then in a second search |
| relock 28.75 to 28.85 | lock fell 0.07 us and returned 3.04 to 7.04 us after the write |
| drift, 28.0 | missed: +20 MHz/ms loses lock once (a run of 96 equal signs) without a band hop, back 3.97 us later; -20 MHz/ms holds lock, fine 1396 to 1989 |
| drift, 28.75 | fine 1173 to 609 and to 1729, no band hop and no loss of lock |
| status across 511/512 | 600 reads, 427 spanning the crossing, none torn |
| false alarms, 28.0 | none in 2 x 10^6 cycles |
| false alarms, 28.75 | missed: 4 falls of lock in 2 x 10^6 cycles, each on a run of 96 equal signs |
| word 20.0 | fail with no_band at 6.12 us, held; locked 7.70 us after a write of 28.75 |
| DTC step 1.2 ps | fail at 48.54 us with G at 250.0, d_sat seen, held |
| reset test | every check passed, reset_unknowns = 0 over 5294 samples |

`failures = 4`, `reset_unknowns = 0`. On `tests/cases/model_nominal.json` the same run gives
`failures = 4` too: three of the four cold starts at 29 + 63/64 and the false alarms at 28.75 (9 in
2 x 10^6 cycles) miss, and both drifts hold lock. Every fall of lock in these misses comes from the
run test. Its threshold of 96 was set on `benches/lol_rate.c`, a linearised loop with white FM at the
budget of -92 dBc/Hz and no flicker. The nominal file adds flicker FM with a 300 kHz corner, and the
tt file has white FM at -87.5 dBc/Hz.

## Model bench (model)

`benches/model.py` is a command bench with every block in its cell list. It measures the blocks at
the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes the loop model's parameter file
`model_params.json` into its run folder and runs `build/model/sprigmodel` on it, whose figures it prints.
The fits are in `meas/fits.py`, tested in `tests/test_fits.py`. Two ngspice processes run at once in a
fixed order: the DTC table and then the fine run go in the background, while the coarse bands, the
divider, the detector and the noise runs follow one another in front. The bench prints each stage's
wall and CPU time to its log.

The DCO runs in the loop bench's ring deck (every load the ring sees, trap at a 7 ps step), and each
crossing of o0p - o0n is placed by the inverse cubic through the four points around it. A first run
measures bands 0, 21, 42 and 63 at fine 0 and then at 2047. The period of each band is a cubic in the
band through these (through the same four of dco_tune's bands, the cubic meets the other 60 within 0.1%
at every corner), and the bands for 2.8, 2.875 and 3.0 GHz are chosen from that curve. A second run
reads the bands for 2.8 and 3.0 GHz at fine 0 and 2047, and then the band for 2.875 GHz: fine 0, seven
lines in (896) after a 10 ns pause, the binary units added at seven lines (896 plus 16, 32, 48, 63, 64,
80, 96, 112 and 127 units), fine 2047, a step to 1024, and the carries. Each binary code is read over
1.5 ns from 2.5 ns after its change, and every window ends 0.2 ns before the next change, whose line
edges start 40 ps early and kick the ring's phase. Part of each step comes late because the line's
attenuation node and the bias vxb recover over a few nanoseconds, so each reading still lacks a share
of its own step and holds the same share of the step before it. The last binary code is read again
once settled, and the share is the one that brings the run's corrected steps to that reading.

The seven binary lines share one attenuation node (x15) with 127 switched units and one always in, so
the frequency there depends on the number of units in and not on which bits are set, and the node's
sensitivity grows about 12% over its span. The parameter file therefore gives, for the middle band, the
thermometer weights and the binary node as frequency against units in at seven lines. The model fits a
quadratic in the units and scales it by (f / f_measured)^2 at other line counts (doc/model.md).

A thermometer line's step (about 4.5 MHz) read over a short window could not resolve the 40 kHz by
which it exceeds the binary span: the lines read one at a time missed the direct carries by up to
79 kHz (run fit2_tt). The lines' weights now come from the carries. The carries into lines 1, 8 and 15
(127 to 128, 1023 to 1024, 1919 to 1920) are each read as low, high, low, high with 6 ns of settling
and a 3 ns window; the step is the mean of the down and up differences after the first high reading,
which cancels a reading's lag (the first low reading still holds the tail of the large step before the
pair). Every line is the same cell, so the carry is taken as a quadratic in the line, and line k's
weight is its carry plus the binary span in the lines below it, scaled as the model scales it. The
lines below seven come down from the frequency at 896, the others go up from it. The table's ends
against the ends read (fine_f0_error_khz, fine_f2047_error_khz) show how well the binary span's
(f / f_measured)^2 scaling holds over the band. Other bands are scaled from the middle band by the
square of the ratio of their mid frequencies, with their own ends from the band curve. In the middle
band the step from fine 2047 to 1024 is fitted as a delay and then a first order approach with a free
phase jump. The measured bands' ends join the band curve as measured bands.

At tt the same run then reads the carries into lines 4 and 12 (511 to 512, 1535 to 1536) and the
binary node's middle at no line (63 to 64) the same way. Each is printed beside the table's step, and
fine_check_error_khz is the largest difference, which must stay within 10 kHz.

A fit of the whole phase record with a jump, a step and one slow part a change did not hold: the lines'
slow parts differ from line to line (lines on o0, where the crossings are read, also move the crossing's
own phase as their nodes recover).

| figure | meaning |
|---|---|
| band_2875 | band used for 2.875 GHz |
| fine_range_mhz, therm_step_mhz | its fine range and mean thermometer step |
| fine_step_max_khz | largest 1-LSB step of its fitted fine table |
| fine_step_C_khz, fine_step_C_fit_khz | at tt, the step from code C to C + 1 read directly, and the table's |
| fine_check_error_khz | at tt, the largest difference of the two |
| fine_span_scaled_error_pct | the fine range of the other measured bands as the model scales it from the middle band, against their own (largest error) |
| dco_settle_delay_ps, dco_settle_tau_ps | the settling after a code change |
| dtc_lsb_ps, dtc_range_ps, dtc_inl_ps, dtc_inl_last_code | the DTC's fit over codes D_OFF - 1 to D_OFF + T(2.8 GHz) / LSB + 1 |
| div_delay_ps, div_high_ns | ring edge to div_out rising, and div_out's high time at N = 28 |
| div_release_ps | reset's fall to the restart of the cells (a divider with a reset port only) |
| bbpd_offset_ps, bbpd_mixed_ps | the lead at which bb turns 1, and the span over which it reads either way |
| bbpd_lead_window_ns | the largest lead still read as one |
| measure_minutes, measure_cpu_minutes | wall and CPU time spent up to the written parameter file |

The DTC table follows `benches/dtc.sp` (one code a reference period, the code written 7 ns after the
previous edge) at a 20 ps largest step, which moved the table by 0.17 ps at most against 25 ps and
halves the run time of 10 ps. The divider runs on a fixture ring node pair (a DCO stage's loads with
0.85 mA switched) at N = 28, at 2.875 GHz and then at 2.5 GHz. The delay after the latest ring edge
moves with the period while the divider's own delay does not, so the two periods fix its whole ring
cycles. The detector is driven by the reference receiver and, through the DTC at code D_OFF, by the
divider's output stage with div_out's measured high time. A coarse run places dtc_out's lead every
0.5 ns across the period, and a fine run sweeps it in 1 ps steps from -8 to +8 ps and in 40 ps steps
over 280 ps either side of the end of the lead window, the leads being read at the pins. The fine run
had 25 steps of 1 ps and 25 of 25 ps before, so the offset must now fall within 8 ps (it ranged from
-4.6 to +1.5 ps over the corners in R5) and the lead window is placed within 20 ps instead of 12.5 ps.
ib_pd carries its 40 fF of wiring, as in the top and in R5: without it trap stalled in the
detector's bias diode in the fine run at tt. Both runs start from the loop bench's operating point of
the same part (its `initial_conditions`, at the band and code for 2.875 GHz): at ss_hot the deck finds
none of its own. With that start the fine run stalled again near zero lead (a latch deciding on a
dtc_out edge) at tt and ss_hot, so every node carries 0.01 fF (cshunt) at reltol 1e-4. Near zero the noise-free latch can
read a lead of a few ps either way, depending on its previous decision (from -0.2 to +1.8 ps in a
`make model-fit` run at tt on the schematic),
so the offset is the middle of the span from the smallest lead read as 1 to the largest read as 0. The
lead window is the largest lead that still reads 1. With a reset port, the divider is held in reset
through the supply ramp and released at 6.1 ns. The first div_out edge comes nine ring edges after the
edge that restarts the cells, and the release time is taken to the middle of the ring period ending at
that edge.

The run time was cut in four places, each with its cost. The staircase is taken in the band for
2.875 GHz alone, and the bands for 2.8 and 3.0 GHz are read only at their ends, so the model scales
their steps from the middle band. In run fit2_tt (schematic) the fine range scaled so differs from the
measured one by -0.6% in band 31 and +7.0% in band 38. The ring's device noise was taken at 8 bias
points over the cycle instead of 16 until the estimate of doc/noise.md, which takes 32 in bench
`model` too (about a minute more at tt and two at ss_hot). The detector's fine sweep is shorter (above), and the DTC table runs in the
background beside the divider and the detector. Every DTC code is still measured, so the INL covers
L9's range. Run fit2_tt had every cut but the 8 noise points, and its stages took the following wall times
with two runs at once on a loaded host (28.8 CPU-minutes, 17.4 minutes to the parameter file).

| stage | wall time at tt |
|---|---|
| coarse bands (beside the DTC table) | 134 s |
| divider | 180 s |
| detector | 257 s |
| noise (ISF kicks 187 s, device noise at 16 points 15 s, timing 32 s) | 234 s |
| fine run with the direct steps (773 CPU-s), after the rest | 240 s |

The same bench at tt alone on an idle 8-core host (`make model-fit`, run model_tt, commit 2dc94b8, with
8 noise points) took 7.2 minutes and 13.0 CPU-minutes: coarse bands 57 s, divider 80 s, detector
128 s, noise 86 s, and 62 s more for the fine run after the rest.

The noise section and the detector's noise come from `benches/model_noise.py`, run at the band used for
2.875 GHz and the fine code the band curve gives for it. Without that file the bench writes
`model_params.partial.json` and fails.

At ss and -40 C the ring's operating point under its `.ic` (o0p at vddh, o0n 0.4 V lower) meets a NaN in
the bias core, while the plain operating point converges. A ring deck whose operating point fails is
therefore run once more with a 2 mA, 60 ps kick into o0p in place of the `.ic` (`loop.run_ring`, also
used by the noise part's ring runs), and the log says so. At ff and 125 C the detector's fine run
stalled trap in the detector's bias diode; a detector run that stops on a step that is too small is
run once more with trtol=1 and itl4=200.

## Bandwidth at the segment ends (bandwidth_ends)

`benches/bandwidth_ends.py` runs `build/model/sprigmodel --ends` on the five parameter files of
`tests/cases/corners` (bench model at tt, ss_hot, ff_cold, ss_hot at -40 C and ff_cold at 125 C, each
file naming its run), five processes at once, and prints each corner's runs and range. Each file's
four segment-end words (doc/model.md) put the locked code where the binary node's step is least and
largest, near 2.8 and near 3.0 GHz. Its figures are the lowest and highest tone-read bandwidth and the
least phase margin over the twenty runs, each nan when a run is nan; a failed or missing run, or a
figure missing or garbled in the model's output, fails the bench (tests/test_bandwidth_ends.py). The
rows bandwidth_ends_low (2 MHz), bandwidth_ends_high (4 MHz) and phase_margin_ends (50 degrees) are the
project's own, in signoff/sprigclk.toml.

| corner's file | logic of commit 4e2c3c9, GAIN at reset | the same, GAIN from the mean step | logic of f9e7aba |
|---|---|---|---|
| tt | 1.55 to 3.53 MHz | 1.93 to 3.97 MHz | 2.31 to 2.83 MHz |
| ss_hot | 2.09 to 4.22 MHz | 2.09 to 3.86 MHz | 2.66 to 2.87 MHz |
| ff_cold | 1.29 to 2.89 MHz | 1.97 to 4.00 MHz | 2.40 to 2.96 MHz |
| ss at -40 C | 2.18 to 3.67 MHz | 2.34 to 3.41 MHz | 2.29 to 3.02 MHz |
| ff at 125 C | 1.44 to 2.81 MHz | 2.07 to 3.85 MHz | 2.55 to 2.90 MHz |

All are the model's tone-read bandwidths. The first two columns are this bench with the earlier logic
and the model's earlier GAIN write (a bring-up that set beta from the corner's mean step), built beside
this one; the last is CI on a clean clone of f9e7aba, whose least phase margin is 68.2 degrees.
