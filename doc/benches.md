# sprigclk benches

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

## Model bench (model)

`benches/model.py` is a command bench with every block in its cell list. It measures the blocks at
the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes the loop model's parameter file
`model_params.json` into its run folder and runs `build/model/sprigmodel` on it, whose figures it prints.
The fits are in `meas/fits.py`, tested in `tests/test_fits.py`. The staircase run goes in the background
while the DTC, divider, detector and noise runs follow one another, so two ngspice processes run at once.

The DCO runs in the loop bench's ring deck (every load the ring sees, trap at a 7 ps step), and each
crossing of o0p - o0n is placed by the inverse cubic through the four points around it. A first run
measures bands 0, 21, 42 and 63 at fine 0 and then at 2047. The period of each band is a cubic in the
band through these (through the same four of dco_tune's bands, the cubic meets the other 60 within 0.1%
at every corner), and the bands for 2.8, 2.875 and 3.0 GHz are chosen from that curve. A second run takes each of the three through a staircase of 23
fine codes: fine 0, the thermometer lines 0 to 6 one at a time, a 10 ns pause, the binary bits added
one at a time (897, 899, ..., 1023), then the lines 7 to 14. Each code is read over 1.5 ns from 2.5 ns
after its change, and every window ends 0.2 ns before the next change, whose line edges start 40 ps
early and kick the ring's phase. Part of each step comes late because the line's attenuation node and
the bias vxb recover over a few nanoseconds, so each reading still lacks a share of its own step and
holds the same share of the step before it. The last code of each run (896 after the pause, 1023 and
2047) is read again once settled, and the share is the one that brings the run's corrected steps to
that reading (3.1 to 4.4% at tt and 6.9 to 9.6% at ss_hot in `make model-fit` runs on the schematic, alike
for the thermometer lines and the bits).

The settled frequencies give the linear fine model of the parameter file (f0, 15 thermometer and 7
binary weights), the binary weights being those at fine 896 to 1023. A line's weight grows with the
square of the frequency, about 5% across a band, while the model holds the binary weights at one
value, so its carry steps (a thermometer weight less the binary span) grow from the bottom of a band
to its top. In the middle band a step from fine 2047 to 1024 follows, fitted as a delay and then a
first order approach with a free phase jump. The staircase bands' ends join the band curve as measured
bands. A fit of the whole phase record with a jump, a step and one slow part a change did not hold: the
lines' slow parts differ from line to line (lines on o0, where the crossings are read, also move the
crossing's own phase as their nodes recover).

| figure | meaning |
|---|---|
| band_2875 | band used for 2.875 GHz |
| fine_range_mhz, therm_step_mhz | its fine range and mean thermometer step |
| fine_step_max_khz | largest 1-LSB step of its linear fine model |
| dco_settle_delay_ps, dco_settle_tau_ps | the settling after a code change |
| dtc_lsb_ps, dtc_range_ps, dtc_inl_ps, dtc_inl_last_code | the DTC's fit over codes D_OFF - 1 to D_OFF + T(2.8 GHz) / LSB + 1 |
| div_delay_ps, div_high_ns | ring edge to div_out rising, and div_out's high time at N = 28 |
| div_release_ps | reset's fall to the restart of the cells (a divider with a reset port only) |
| bbpd_offset_ps, bbpd_mixed_ps | the lead at which bb turns 1, and the span over which it reads either way |
| bbpd_lead_window_ns | the largest lead still read as one |
| measure_minutes | time spent up to the written parameter file |

The DTC table follows `benches/dtc.sp` (one code a reference period, the code written 7 ns after the
previous edge) at a 20 ps largest step, which moved the table by 0.17 ps at most against 25 ps and
halves the run time of 10 ps. The divider runs on a fixture ring node pair (a DCO stage's loads with
0.85 mA switched) at N = 28, at 2.875 GHz and then at 2.5 GHz. The delay after the latest ring edge
moves with the period while the divider's own delay does not, so the two periods fix its whole ring
cycles. The detector is driven by the reference receiver and, through the DTC at code D_OFF, by the
divider's output stage with div_out's measured high time. A coarse run places dtc_out's lead every
0.5 ns across the period, and a fine run sweeps it in 1 ps steps from -12 to +12 ps and in 25 ps steps
across the end of the lead window, the leads being read at the pins. Near zero the noise-free latch can
read a lead of a few ps either way, depending on its previous decision (from -0.2 to +1.8 ps in a
`make model-fit` run at tt on the schematic),
so the offset is the middle of the span from the smallest lead read as 1 to the largest read as 0. The
lead window is the largest lead that still reads 1. With a reset port, the divider is held in reset
through the supply ramp and released at 6.1 ns. The first div_out edge comes nine ring edges after the
edge that restarts the cells, and the release time is taken to the middle of the ring period ending at
that edge.

The noise section and the detector's noise come from `benches/model_noise.py`, run at the band used for
2.875 GHz and the fine code the band curve gives for it. Without that file the bench writes
`model_params.partial.json` and fails.
