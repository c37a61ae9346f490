# sprigclk loop model

The loop model is an event-driven simulation of the analog blocks around the Verilated `sprig_core`.
The events are reference edges, logic clock edges, the DCO edges at which the divider's cells change a
visible output, and register-bus clock edges. Between events the DCO phase is integrated in closed form,
so a run costs a few evaluations of the logic per reference cycle and no time step. The model is built
from source by `make model` (Verilator 5, `-O2`, no `-march`) into `build/model/sprigmodel`, and
reads one parameter file a corner, written by `benches/model.py` from the block benches.

```
build/model/sprigmodel PARAMS.json [--seed N]      every figure of bench model
build/model/sprigmodel --rate PARAMS.json          reference cycles simulated a second
build/model/sprigmodel --trace WORD CYCLES [--phase SHARE] PARAMS.json
                                                   one start at WORD, a line a cycle
build/model/sprigmodel --step WORD BAND FINE G STEP_PS CYCLES [--gains BETA KI A_SH] PARAMS.json
                                                   phase-step response from a manual start
build/model/sprigmodel --locked-only [--l1mhz DBC] [--no-cal] PARAMS.json
                                                   the locked runs alone, at another DCO noise
                                                   level or without the loop-gain calibration
build/model/sprigmodel --ends PARAMS.json          bandwidth and margin at the segment-end words
                                                   alone (bench bandwidth_ends)
build/model/sprigmodel --sources PARAMS.json       output phase noise at 28.75 by source
```

`make model` also builds `build/model/logicbench`, the logic's own bench on the same model (bench `logic`,
described in doc/benches.md).

`make model-r3` runs the locked runs at L(1 MHz) of -100, -92 and -85 dBc/Hz, each with the loop-gain
calibration on and off.

`--sources` runs the locked run at 28.75 and prints L(f) from 10 kHz to 50 MHz, 20 points a decade:
the linearised loop's terms at that run's sigma_t, gains and mean step (the DCO through 1 / (1 + L),
the sign, reference, DTC and detector through L / (1 + L)), their sum, and the event-driven run's own
spectrum averaged over each point's twentieth of a decade (nan where no Welch bin falls). `make
noise-plot` draws it into doc/img/phase_noise_tt.png (scripts/plot_noise.py) from REVIEW_PARAMS.

`--step` needs the sequencer: the core goes to idle, takes the word, the presets and G, and starts in
manual at x8 with LMS, calibration and loss of lock off, and no noise. On its second cycle of
acquisition the divider is restarted and the ring's phase set, as an initial condition, so that the
first dtc_out edge comes STEP_PS after a reference edge. It prints the detector time error of that
edge and the next CYCLES - 1. The gains are the set-up's for the word unless `--gains` gives GAIN's
three fields (beta, ki, a_sh in register units). The loop bench runs it this way for agreement_pct
(doc/benches.md).

The parameter file is read with nlohmann-json (Debian's nlohmann-json3-dev). The model exits non-zero
on a missing, cut or garbled file, a missing, unknown or repeated key (the `notes` block is free text),
a value of the wrong type, a table of the wrong length, or a value out of its range, and the message
names the file and the key or the parse position.

## Blocks

| block | file | model |
|---|---|---|
| reference | loop.cpp | edges at k T plus white time noise of `ref_jitter_rms_s` |
| detector | bbpd.h | decides 1 ns after the reference edge. It reads lead (bb = 1) when a dtc_out edge, with the detector's Gaussian noise, leads by more than `offset_s` and less than `lead_window_s`, and lag otherwise |
| logic | core.cpp | the Verilated `sprig_core`. clk rises 5 ns after each reference edge and takes bb. Registers go through its APB port, whose clock runs while an access is pending, at 80 MHz with its first edge 6.25 ns after the access is called unless a bench sets another rate and delay |
| DCO | dco.cpp | frequency of (band, fine) from the tuning fit. A new code moves the frequency `settle_delay_s` after the clk edge, as a first-order step of `settle_tau_s`. Edges are found by Newton on the closed-form phase |
| DCO noise | noise.cpp | frequency noise held for a reference period, white FM of density 2 x 10^(L/10) x (1 MHz)^2 from `dco_l1mhz_dbc` and flicker FM of that density times f_c / f, made of first-order processes two a decade from 100 Hz to 5 MHz |
| divider | divider.cpp | the four 2/3 cells stepped a DCO edge at a time by their own equations, with ck8 = F of cell 3 and div_out = M of cell 4. p is taken at each div_out rising edge. div_rst holds every cell, the cells restart on the first DCO edge `release_s` after div_rst falls, and the first div_out edge comes nine DCO edges later. div_out rises `delay_s` after its DCO edge |
| DTC | dtc.h | `delay_s[d]` with the code d present at the div_out edge, plus white time noise of `dtc_noise_rms_s` |

`div.release_s` is optional (0 when absent). `div.high_s` is read and checked, but nothing in the loop
takes div_out's falling edge, because the detector samples edge flags. The ck8 edges drive the core's
counter whenever the core has one.

For each band listed in `dco.fine`, the frequency is f0 plus the weights of the thermometer lines on,
plus the binary node's pull at the number of units in (fine[6:0], 0 to 127). The seven binary lines
share one attenuation node, so the node's pull depends on the count of units and not on which bits are
set, and a bit measured alone does not add up (bit 6 alone reads more than bits 0 to 5 together). The
file gives the node as a table of frequency against units in (`binary.units`, `binary.df_hz`) at
`binary.lines_in` thermometer lines. The model fits a quadratic in the units to it by least squares,
takes the curve less its value at no unit, and scales it by (f / f_measured)^2, where f is the
frequency at the code's lines with no unit in and f_measured the same at `lines_in`. A file with the
older `bin_hz` (seven weights, one a bit) is still read as a sum of bits. Other bands take
`band_f0_hz` and the steps of the nearest listed band, scaled by the square of the ratio of the bands'
mid frequencies. A run can be unquantised: the DCO then
follows the filter's output mapped by fine_linear (`code`, with its ten fractional bits), straight between
the codes on either side.

Without a sequencer in the core (the first logic landing), every run starts at its word's presets in
the x8 gear, with the first divided edge placed on a reference edge, G is written from the DTC table's
end-to-end slope, and the cold-start, relock and spur figures print nan. With the sequencer, every run
starts from reset with CTRL = run, x32, LMS, calibration, dither and loss of lock on, and the figures are
taken once the lock flag rises.

## Gains

A run from reset leaves GAIN at its reset value (beta 3.75 linear codes, ki/beta 1/64, a = 1/2): the
sequencer measures the fine step and the loop-gain calibration scales beta and ki by it and by the
detector's gain, and the figures use beta and ki as STATUS2's gain leaves them. TUNE is written as the
bring-up code writes it, from the corner's band spacing and mean step at the word's band. A manual
start (`--step`, and a core without the sequencer) has no measurement, so its beta comes from the
corner's own mean fine step of the band used: the proportional kick df_p = 2 pi sigma_t f f_u /
sqrt(2/pi) for sigma_t = 3 ps and f_u = 2.03 MHz, beta = df_p / step in 1/8 of a linear code,
ki = beta / 64 in 2^-10 units.

## Figures

| figure | meaning |
|---|---|
| fine_step_ratio | largest fine step of the band the loop locked in (the core's band at the end of the unquantised and of the quantised run, the larger step of the two) over sigma_df, the rms of LSB_Hz x y sampled once a reference cycle in an unquantised locked run with noise; the worst word |
| quant_ratio | rms jitter of the quantised run over that of the unquantised run, same seed; the word farthest from 1 |
| sdf_growth_pi, sdf_growth_pole | sigma_df of the linearised loop integrated to 8 f_ref over that to f_ref/2 (continuous-time integrand, from 1 kHz), plain PI and PI with the pole at a = 1/2 |
| sdf_growth_pi_sign_only | the plain PI ratio with the detector's sign noise alone |
| sdf_dco_over_sign | the plain PI loop's sigma_df^2 from the DCO's FM over that from the detector's sign noise, both from 1 kHz to f_ref/2. With the sign's ratio near 3.83, sdf_growth_pi reaches 3 only while this is below about 0.71 |
| coldstart_us | reset to the lock flag, the worst of eight divider phases at each of 17 words from 28.0 to 30.0 in steps of 0.125 |
| relock_us | locked, then a disturbance that reaches the logic only through the detector: the time from lol_seen's rise until lock returns, the worst of eight divider phases at 28 + 2^-10, 28.75 and 29 + 63/64 for each of two disturbances. One is a DCO step of 1.5 band steps (the spacing of the locked band and the next at fine 1024), down when the locked fine code is below 1024 and up otherwise, so that the code the loop needs lies past the nearer rail. The other moves every later reference edge half a period late |
| relock_from_disturbance_us | the same runs, from the disturbance until lock returns |
| relock_write_us, unlock_us | locked at 28.75, a write of 28.85: the time from the write until lock returns, and until it falls (which must be within 1 us); the worst of eight phases |
| bandwidth_mhz | closed-loop -3 dB bandwidth, reference to output phase, measured in the event-driven loop with a reference tone (below); the word farthest from 3 MHz, nan if a word was not measured |
| bandwidth_linear_mhz | the same from the clocked linearised loop at the detector's gain, the calibration's gain and the tuning's step measured while the tones ran (below); the word farthest from 3 MHz |
| bandwidth_agreement | the largest of abs(measured / linear - 1) over the words |
| phase_margin_deg | the least margin of that clocked linearised loop over the words; nan unless every word's measured and linear bandwidths agree within 15% |
| jitter_ps | rms output phase error from 10 kHz to 50 MHz, sampled at the reference edges, of the quantised locked run with noise; the worst word. An estimate from the DCO's .noise and ISF figures, not a transistor transient |
| spur_dbc | the worst fractional sideband over the six spur words, after LMS, from G's reset value and from it +-30% |
| sigma_t_ps, sigma_df_khz, sigma_df_linear_khz, fine_step_max_khz | at 28.75 |
| coldstart_median_us, coldstart_runs, coldstart_misses | the cold starts' median, their number, and those without lock in 20 us |
| coldstart_worst_word, coldstart_search_us, coldstart_acquire_us, coldstart_preset_mhz | the word of the slowest start; over the starts, the longest search (the first count to the divider reset), the longest acquisition (its start to tracking) and the largest fine preset error against the word |
| lock_losses_locked_runs | falls of the lock flag while the locked runs were recorded |
| drift_lock_losses, drift_lock_losses_without_hop, drift_unlocked_us, drift_band_changes, drift_d_sat | locked at 28.0, the ring drifting 20 MHz/ms each way until it has hopped a band at a rail and held lock for 2000 cycles after the hop: the worst direction's losses of lock, losses not within 4 cycles of a band change, longest time without lock and DTC saturation flag, and the fewer band changes of the two (nan if either direction ends without a hop and lock after it) |
| cal_settle_us | from reset with G at its reset value, the time from lock until G stays within 2% of its final value (its mean over the last 50 us of 300), read every microsecond; the worst spur word. Budget 100 us. It is nan when lock falls in the 300 us or G has not held for the last 100 us of them |
| cal_error_rms_ps | the detector's rms time error over the first 100 us after lock in that run at 28 + 2^-10 |

The loop words are 28.0, 28 + 2^-10, 28.75, 29.0, 29.75 and 30.0. The spur words are 28 + 2^-10,
28 + 1/64, 28.25, 28.5, 29.75 and 29 + 63/64.

The segment-end words put the locked DCO code at code 4 of a segment (the binary node full, its
smallest step) and at code 123 (nearly empty, its largest), near 2.8 and near 3.0 GHz: in the band that
a cold start at 28.0 (or 30.0) locks in, or the nearest band that has one, the nearest such code whose
word lies in 28.0 to 30.0 and at least 0.06 from an integer. A run that locks in another band is taken
once more at that band's end word, and each run prints where its code sat (within 12 codes of the end,
or a note). Nearer an integer the residue wraps at 6 MHz or less, among the tones, and the DTC gain
loop's answer to a tone near that rate cuts a notch into the measured response (doc/failures.md).
`--ends` runs them and prints bandwidth_low_mhz, bandwidth_high_mhz and phase_margin_deg over the four;
bench bandwidth_ends runs it on the five corners' files (doc/benches.md). They stay out of bench model's
own figures, which would then take about 30 minutes at ss_hot, the limit of a bench.

The linearised loop has the detector K_bb, the filter (beta + ki / (s T)) / (1 + s / w_p) with
w_p = -ln(1 - a) f_ref (no pole for plain PI), the DCO K_dco / s on the edge time, and a delay of
T + settle_delay + settle_tau (the hold's half period, the logic's half period, the DCO's move). Its
noise is the sign's own (1 - 2/pi a decision), the white time noise of reference, DTC and detector, and
the DCO's frequency noise.

The bandwidth is measured on each word's quantised locked run once its record is taken. The reference
edges are then moved to k T + A sin(2 pi f k T), with A half of that run's sigma_t (1.8 to 2.8 ps), at
five frequencies in turn: 0.5, 0.7, 1, 1.4 and 2 times the clocked linearised loop's unity-gain
frequency, each rounded to a bin of the 2^19-cycle record and kept off the lines of a fractional word's
pattern. After 1024 cycles the output phase (the phase error at the ideal edges) is recorded for 2^19
cycles and correlated with the tone over its whole periods. Its amplitude over A, with the sign taken so
that an output that follows the reference reads +1, is H(f). bandwidth_mhz is where |H| first falls
through 1/sqrt(2), read straight between the two tones on either side in log f and log |H|. A word
whose tones do not bracket -3 dB prints a note and reads nan, so the row fails. The loop's own noise,
read on the bins beside each tone, is 1.2 to 2.1% of A. The detector stays linear in a tone of this size:
at 28.75 at tt, with 2^19 cycles a tone, half of sigma_t read 2.34 MHz and a quarter 2.29 MHz. The tones
add about 1.6 x 10^7 reference cycles a corner, about 55 s.

The linearised loop that the tones are held to is the clocked one: the integral ki z^-1 / (1 - z^-1),
the pole a z^-1 / (1 - (1 - a) z^-1) as the filter's register takes it, and the DCO's phase over each
period from the old code until the new one takes over, delay - T/2 after the edge. Its detector gain
is the sign's tone over the time error's tone at the detector, averaged over the five tones (0.96 to
0.99 of sqrt(2/pi) / sigma_t). Its loop gain is the calibration's, read after each tone and averaged,
because the calibration moves beta by up to 15% between reads. Its DCO gain is the slope of the code's
frequency against the filter's linear output y over the record (least squares), so fine_linear's map
and the binary node's steps where the loop sat are both in it. sigma_df and the sdf_growth
rows keep the continuous-time loop above, whose integral to 8 f_ref the technique asks for. On the
schematic's parameter files (bench model in CI on a clean clone of f9e7aba, seed 1) measured and linear
agree within 7.8, 4.9 and 5.9% at tt, ss_hot and ff_cold, the measured figure lower at most words; bench
bandwidth_ends reads 2.29 to 3.02 MHz at the segment-end words of five corners:

| corner | bandwidth_mhz | bandwidth_linear_mhz | bandwidth_agreement | phase_margin_deg |
|---|---|---|---|---|
| tt | 2.42 | 2.58 | 0.078 | 68.6 |
| ss_hot | 2.54 | 2.65 | 0.049 | 68.6 |
| ff_cold | 2.35 | 2.50 | 0.059 | 68.4 |

At commit 84797bd the continuous-time loop at sqrt(2/pi) / sigma_t and the band's mean step read 25, 23
and 33% above the measured figures at these corners (doc/failures.md).

The jitter is a Welch estimate (Hann, 2^14-sample segments, half overlap). A spur is read from the
phase record averaged over whole periods of the fractional pattern: a harmonic of amplitude A (rad)
gives two sidebands of A/2 each.

## Run lengths

| run | reference cycles |
|---|---|
| locked run, each word, quantised and unquantised | to lock (at most 2^15), 6000, then 8192 at a time until G holds within 3 codes (at most 2^18 in all), then 2^17 recorded |
| reference tone, each loop word | after the quantised run's record, five tones, each 1024 cycles to settle and 2^19 recorded |
| spur run, each word and G start | the same, then 2^16 recorded |
| cold start | to lock, at most 2000 |
| relock after a write | to lock, 500 held, then to relock, at most 2000 |
| relock after a disturbance | to lock, 500 held, to lol_seen at most 2000, then to lock at most 2000 |
| drift, each direction | to lock, 2000 held, then drifting until 2000 locked cycles after a hop, at most 300000 |
| G from reset, each spur word | to lock, then 30000 with G read every 100 |

## Results at the nominal parameters

Every figure here is from the model at the nominal parameters of `tests/cases/model_nominal.json` (the
plan's figures at typical, not a measured corner), seed 1. The first column is the logic at commit
3abc10c, with the search's end on the two last windows, the x2 gear, the quarter lock test, the LMS in
acquisition and the integer-word edge pairs (about 40 s of run time). The second is the logic at commit
5717a04, the first with the sequencer, the register block, LMS on G and the loop-gain calibration (34 s).
The third is the first landing (rtl/sprig_core.sv before the register block), which has none of these,
so its runs start at presets with G written from the DTC table (9 s).

| figure | 3abc10c | 5717a04 | first landing | limit |
|---|---|---|---|---|
| fine_step_ratio | 0.460 (at 29.75) | 0.448 (at 29.75) | 0.404 | <= 1 |
| quant_ratio | 0.993 | 0.996 | 1.007 | 0.9 to 1.1 |
| sdf_growth_pi | 2.61 (3.83 with the sign noise alone) | 2.61 (3.83) | 2.63 (3.76) | >= 3.0 |
| sdf_growth_pole | 1.012 | 1.012 | 1.012 | <= 1.2 |
| sigma_t_ps, sigma_df_khz at 28.75 | 2.75 ps, 102.2 kHz (100.1 kHz linearised) | 2.75 ps, 102.6 kHz (100.1 kHz) | 2.20 ps, 116.0 kHz (115.7) | |
| bandwidth_mhz | 2.77 (at 28 + 2^-10; 2.77 to 3.14 over the six words, 2.82 to 3.14 at the integer words) | 4.05 (at 29.0; 2.77 to 4.05) | 5.48 (4.50 to 5.48) | 2 to 4 |
| phase_margin_deg | 65.2 | 63.0 | 59.1 | >= 50 |
| jitter_ps (estimate) | 2.66 (at 28 + 2^-10) | 2.65 (at 28 + 2^-10) | 2.21 | <= 10 |
| lock_losses_locked_runs | 0 | 0 | | |
| coldstart_us | 8.44: all 64 lock, 6.85 to 8.44 us, median 7.35 | nan: 1 of 64 without lock in 20 us; the rest 7.4 to 14.4 us, median 9.5, 21 over 10 us | nan (no sequencer) | <= 10 |
| relock_us | 2.95 (2.2 to 3.0; lock fell 0.07 us after the write in all eight) | 6.33 (2.4 to 6.3) | nan | <= 10 |
| drift at 28.0, 20 MHz/ms each way for 1 ms | fine 1236 to 652 and to 1828, no loss of lock, no band change, d_sat 0 | fine 1242 to 659 and to 1835, the same | | |
| spur_dbc | -52.2 (28 + 2^-10 from G 3120); every one of the 18 runs locked and settled | nan: no lock at 28 + 1/64 and at 29 + 63/64 from G 1680 (the fail state); -53.0 dBc worst of the other 16 | nan (no LMS) | <= -35 |
| rate | about 1.6 x 10^5 reference cycles a second | 1.6 x 10^5 | 4.0 x 10^5 | |

sdf_growth_pi misses its row at these figures because the DCO's own frequency noise, which y tracks
inside the loop bandwidth, makes up most of sigma_df up to f_ref/2: the linearised loop agrees with
the time-domain runs there (100.1 against 102.2 kHz). Without the flicker part, with thermal noise
alone as in the phase-domain section of the letter on DCO resolution from quantisation theory, the
ratio is 2.93. With the sign noise alone it is 3.8, near the 4 expected for plain PI, and at
L(1 MHz) = -100 dBc/Hz it is 3.11 (`make model-r3`). The first landing's bandwidth is high because
sigma_t is 2.2 ps against the 3 ps the gains assume, and it has no loop-gain calibration.

At commit 3abc10c a cold start spends 4.7 us in the bias wait and the band search when the last two
windows lie on either side of the target (every one of the 64 starts here), and 1.3 us more when they
do not. Acquisition through x32, x8 and x2 takes 1.3 to 2.4 us and tracking the 1 us of the lock test,
rarely more. G starts 19% low (2400 against about 3000 for a 1.88 ps step at 2.875 GHz) and the LMS
brings most of that back within the acquisition gears. At 5717a04 the band search alone took 5.5 us,
acquisition could end with the integral 1 MHz off, tracking then slewed at the x1 gain for several
microseconds, and at 28 + 1/64 from G 1680 the sequencer stopped in its fail state. After the
divider's reset, the first divided edge reaches the detector about 0.1 ns after the reference edge at
these figures (release 1.2 ns, nine DCO cycles, divider 80 ps, DTC 0.69 ns).

The same logic against parameter files that benches/model.py wrote from the schematic block benches at
tt and ff_cold (a development run of that script, not yet in the project; seed 1):

| figure | tt, 3abc10c | tt, 433d006 | ff_cold, 3abc10c | ff_cold, 433d006 |
|---|---|---|---|---|
| coldstart_us | 11.1: all 64 lock, 7.3 to 11.1 us, median 8.2, 2 over 10 us | nan: 14 of 64 without lock, median 10.6 | 12.0: all 64 lock, 8.5 to 12.0 us, median 9.5, 15 over 10 us | nan: 36 of 64 without lock, median 14.9 |
| relock_us | 4.48 | 18.82 | 19.53 (3.4 to 4.8 in six of eight) | nan |
| bandwidth_mhz | 2.70 (2.70 to 3.31) | nan (2 losses of lock) | 2.71 (2.71 to 3.16) | nan |
| spur_dbc | -53.4 | nan | -53.0 | nan |
| jitter_ps (estimate) | 4.22 | nan | 3.52 | nan |
| fine_step_ratio | 2.40 | nan | 3.10 | nan |

Commit 433d006 holds the same logic as 5717a04. At these corners the first divided edge after the
divider's reset comes 0.5 ns (tt) to 1.1 ns (ff_cold) early, since those files carry no release delay
and shorter divider and DTC delays. After a search the x32 gear now pulls that in with its integral held,
and every start locks, but the slowest still pass 10 us, and a relock (which does not hold the integral)
took 9.0 and 19.5 us at two of the eight phases at ff_cold (doc/failures.md). The fine step ratio is the
DCO's largest step at those corners (280 to 350 kHz), not the logic.

The cold start with the predicted band (one 32-cycle count at band 32, 64-cycle counts to verify it),
x32 at beta x64 after a search and 80-cycle time-outs, against the binary search with the nearest of
three that it replaced, both measured over the 17 words and eight phases (the parameter files of the
landed schematic, seed 1):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| coldstart_us, new | 6.77 (at 29.625) | 8.27 (at 28.625) | 7.13 (at 29.375) |
| coldstart_median_us, new | 4.64 | 5.74 | 5.35 |
| coldstart_us, binary search | 11.03 | nan: 2 of 136 without lock, the rest to 19.9 | 11.98 |
| coldstart_median_us, binary search | 8.50 | 9.47 | 8.84 |
| coldstart_search_us, new and binary search | 2.09 and 6.81 | 2.09 and 8.14 | 2.09 and 8.14 |
| coldstart_acquire_us, new | 2.13 | 2.41 | 2.41 |
| coldstart_preset_mhz, new | 11.4 | 11.8 | 11.8 |
| relock_us, new and binary search | 3.52 and 5.08 | 4.19 and 5.75 | 4.06 and 3.99 |

The search takes 1.28 us when the predicted band is kept and 2.09 us with one move. Every start
locks, but one start at ss_hot misses the 8 us budget: its acquisition took 2.36 us and tracking needed
3.3 us before a balanced microsecond, as the ring's noise at ss_hot (-85 dBc/Hz at 1 MHz, 7 dB over its
budget) lengthens the runs of equal signs in x1.

The locked runs at three DCO noise levels (`make model-r3`, with the logic at commit 5717a04, nominal
parameters otherwise, seed 1):

| L(1 MHz) | calibration | sigma_t at 28.75 | bandwidth_mhz | jitter_ps | fine_step_ratio |
|---|---|---|---|---|---|
| -100 dBc/Hz | on | 1.57 ps | 3.55 | 1.13 | 0.94 |
| -100 dBc/Hz | off | 1.11 ps | 11.2 | 0.85 | 0.53 |
| -92 dBc/Hz | on | 2.75 ps | 4.05 | 2.65 | 0.45 |
| -92 dBc/Hz | off | 2.21 ps | 5.47 | 2.25 | 0.40 |
| -85 dBc/Hz | on or off | lock not held | nan | nan | nan |

At -85 dBc/Hz every word loses lock many times in 1.3 ms and goes back to the band search: the ring's
phase wanders about 2 ps a reference cycle, four times the 0.47 ps that a tracking-gain kick corrects.

## Tests

`make test-model` (part of `make test`) runs `tests/model/test_model.cpp`: the spur reading of a known
tone, of twice that tone, of two unequal tones in both orders and of a tone at f_ref/2; white noise
integrating to its variance; a 1 ps sine reading 0.707 ps rms in band and nothing out of it; the worst
of a list in every order and a nan failing it; a 1 ps tone in 2 ps of white noise read within 5% in
size and phase, with twice the tone, the tone of the other sign and a cosine each read apart from it,
a tone ten times larger five bins away left out, and a record of 300.5 periods, an empty record or one
with a nan failing; the -3 dB reading of a first-order response at 1.2 and 0.6 MHz within 5%, and nan
where the tones do not bracket it; the linearised loop's unity gain and margin, the -3 dB bandwidth,
unity gain and margin of its first- and second-order forms against their closed forms within 5%,
sigma_df of the sign noise through the pole against its closed form, and the DCO's term in sigma_df at
10 kHz (its own FM density) and at 40 MHz (that density times |L|^2); the divider's modulus and ck8 pulse count at p = 0, 12, 13 and 14; the detector's lead window
and sign, and the DTC table; the DCO phase through a code change and under drift; the noise
generators' densities; the parameter file cut, not JSON, short, with a key missing, misspelt or
repeated, or with a number given as text, null, NaN or beyond a double, each refused with a message
that names the problem; and the tuning fit. `tests/model/test_loop.cpp` times register reads on the
Verilated core: a read completes four half periods of the bus clock after its first edge, at 80, 137
and 50 MHz and with the half period and the delay swapped, a STATUS read waits through the handshake,
and a half period of 0 is refused. It then starts the loop with noise at 28.0 and 28.25 and holds the
detector's time error over cycles 3000 to 4000 under 1.5 times the figures recorded (2.33 and 2.33 ps
rms), and a 20 ps reference tone at 24.4 kHz, far inside the band, must reach the output within 0.05 of
1 (a tone of the wrong sign or twice the size reads 1 or more away). A tone at 0 Hz, at f_ref/2 or of
nan seconds is refused. A quarter-period reference jump must move the detector's time error by -2.5 ns,
and after a half-period jump lol_seen must rise within 400 cycles and lock return within 1000 more.
From G written 20% high or low at 28 + 2^-10 (tt file, noise off) the probe gear must remove 0.85 to
1.15 of the error within 1300 cycles of lock, without a loss of lock. At 28 + 1/64, where the wrap gear
runs, its first wrap must remove 0.3 to 0.75 of the same errors. Both cases are listed misses: the
acquisition at the word moved by 1/32 (the step measurement) learns G before lock, so G is within 2% of
its aim at lock (3089 and 3039 against 3034) and the share its first wrap removes (0.93 and 1.31) is a
ratio of small errors. The test prints MISS and counts it in `listed misses`, and it does not fail.
`tests/model/run.sh` checks that the command and the logic bench fail on bad files (the command with
the message expected), that it prints every figure of bench model, and that `--trace` at 28.0 and
28.25 holds the same time error under the same bounds
(with the one-cycle code slip of tests/faults/dtc_code_slip.patch applied to the first landing's logic,
28.25 reads 176 ps).
