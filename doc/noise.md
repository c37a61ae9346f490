# DCO phase noise

The DCO's phase noise is an estimate from sensitivities and device noise: the ring's impulse
sensitivity function (ISF), measured by charge kicks in a transient of the schematic, is applied to
every device's noise current into the ring's nodes from ngspice's `.noise` at bias points along one
cycle. ngspice has no periodic noise analysis and its devices are silent in a transient, so no figure
here is a simulated phase noise. Bench `noise` (`benches/model_noise.py`, `make noise`) makes the
estimate at one corner, and bench `model` takes the same figures into the model's parameter file as
`dco_l1mhz_dbc` and `dco_flicker_corner_hz`.

## Estimate

The ring runs with every load the loop bench gives it, at the band and fine code that hold 2.875 GHz.
The ISF of o0p comes from 48 alternating 2 fC kicks against an unkicked run of the same time points
(doc/benches.md), and the ISF of o0n is taken as o0p's half a cycle on.

The eight ring nodes are then held by ideal sources at 32 even bias points of one cycle, the first half
a step after the o0 rising crossing. The stages cross every eighth of a cycle, and at a crossing a
pair is balanced and its noise peaks within a few degrees, so no point of the 32 or of the 16-point
check sits on a crossing. At each point three `.noise` sweeps, four points a decade from f0/1e6 to f0,
give the short-circuit noise current into o0p, into o0n and into o0p less o0n (the last gives the two
nodes' cross density). The sweeps carry the points-per-summary argument, so every noise element's own
part is read from the raw file, and the elements must add up to ngspice's total within 1%. Each
element's part is split into three terms.

| term | from | weighted by | stages |
|---|---|---|---|
| white, W | density at f0 | mean over the cycle of h^2 S (every harmonic taken as at f0) | 4, in power |
| slow, S(f) | density at offset f less its 1/f part | (mean over the cycle of h sqrt(S))^2 | 4 in power, 16 for the shared elements |
| flicker, F | 1/f coefficient from f0/1e6 and f0/1e4 | (mean over the cycle of h sqrt(K))^2 | as the slow term |

Each element's slow and 1/f current is one process whose size follows the bias along the cycle, so it
meets the ISF's mean, and the elements are independent, so their terms add in power. The sign of the
element's p and n cross term sets whether its two currents are in phase. Shared elements (the bias
line and the band code lines) move all four stages at once, so their slow terms add in amplitude over
the stages. The slow term is the bias line's noise below its own poles, where it changes the tail
currents of all four stages together; at f0 the line's filters remove it, so the white term alone
misses it.

L(f) is (W + S(f) + F / f) / (2 (2 pi f)^2). The figures for the model are L(1 MHz) from W + S(1 MHz)
and the flicker corner F / (W + S(1 MHz)). Between its sweep points S is taken linear in log f.

### Integration

| integral | lower limit | upper limit | how |
|---|---|---|---|
| over the cycle, white term | 0 | 2 pi | mean of the 32 points |
| over the cycle, slow and flicker terms | 0 | 2 pi | 1024 even points, the drive sqrt(S) by a periodic cubic spline through the 32 points and the ISF linear between kicks |
| the sweep, slow term and 1/f part | f0/1e6 (2.9 kHz) | f0 (2.9 GHz) | four points a decade |
| L(f) in the plot below | 10 kHz | 100 MHz | |
| the model's jitter_ps, from L(1 MHz) and the corner | 10 kHz | 50 MHz | doc/model.md |
| the model's sigma_df | 1 kHz | f_ref/2 and 8 f_ref | doc/model.md |

The slow and flicker terms are spline products because the drive's mean over the cycle cancels to
about a fifth of its mean magnitude, which a mean of the points alone resolves to 15% at 16 points.
Every other point of the 32 is the 16-point grid, and L(1 MHz) from the two must agree within 0.5 dB.
The bench prints both and their difference (`l1mhz_check_dbc`, `l1mhz_check_less_full_db`) and states
the check on its log.

### Source groups

Every noise element is grouped by its block and by its device's own name in its subcircuit path, so the
grouping follows circuits/dco.sp when the ring is built from one stage cell. The rules are the table
`SOURCES` in `benches/model_noise.py`, and `tests/test_noise.py` checks that every device of
circuits/dco.sp falls into a group. An element that no rule names goes into `rest`, and its name is
printed.

| group | devices |
|---|---|
| pairs | XQ0a to XQ3b, the ring's differential pairs |
| loads | XRL |
| tails | XQT, XRT |
| bias | the DCO's own mirror reference and filter (XQR, XRER, XRF, XCF) and vxb's follower (XQX, XRXE, XCV), and every device of the bias block, reached through ib; shared |
| fine | the sixteen attenuation nodes, their MIMs and resistors, the PMOS units, their inverters and channel MIMs |
| band | the band MIMs, switches and hold devices; the band code inverters, shared |
| rest | the divider buffers and phase buffers on the ring nodes, the lanes' fit, the test fixture's diodes |

Each group's W, S(f) and F are sums over its elements, so the groups add up to the total, and the bench
prints `l1mhz_GROUP_dbc` and the group's share of the corner, `flicker_corner_GROUP_khz`. Both are in
`noise_details.json` under `sources`, with each group's S(f) over the sweep.

## Results

The repaired ring (the netlist of commit 22a4904): tt and ss_hot from `signoff sim benches/review.toml
noise --corner CORNER`, ff_cold from the noise part of bench model on the same netlist (schematic, lanes
as `lane_rc`). Every figure is an estimate from sensitivities and device noise.

| corner | f0, band, fine | L(1 MHz), 32 points | 16 points | flicker corner |
|---|---|---|---|---|
| tt | 2.8746 GHz, 33, 606 | -90.07 dBc/Hz | -90.06 | 17.72 kHz |
| ss_hot | 2.8721 GHz, 51, 1019 | -88.60 dBc/Hz | -88.64 | 31.98 kHz |
| ff_cold | 2.8742 GHz, 11, 1178 | -91.33 dBc/Hz | -91.29 | 15.56 kHz |

L(1 MHz) by source group, dBc/Hz, and each group's share of the flicker corner:

| group | tt | ss_hot | ff_cold |
|---|---|---|---|
| pairs | -92.8 (0.21 kHz) | -91.4 (0.82 kHz) | -94.1 (0.04 kHz) |
| loads | -95.5 (2.81 kHz) | -93.9 (1.86 kHz) | -96.7 (4.02 kHz) |
| tails | -99.2 (0.65 kHz) | -98.1 (1.36 kHz) | -100.0 (3.13 kHz) |
| bias line | -105.6 (13.17 kHz) | -104.8 (24.69 kHz) | -106.2 (8.25 kHz) |
| fine bank | -112.5 (0) | -109.9 (0) | -113.7 (0) |
| band switches, holds and gate level | -107.9 (0.34 kHz) | -105.1 (1.84 kHz) | -111.5 (0.04 kHz) |
| rest | -114.4 (0.54 kHz) | -110.6 (1.40 kHz) | -118.6 (0.07 kHz) |
| total | -90.07 (17.72 kHz) | -88.60 (31.98 kHz) | -91.33 (15.56 kHz) |

The plan's budgets are -91.5, -90 and -92 dBc/Hz: missed by 1.4, 1.4 and 0.7 dB after four recorded
attempts (doc/failures.md). The pairs' collector noise at the crossings leads at 1 MHz; the mirror
line's 1/f noise sets most of the flicker corner.

![DCO phase noise by source at typical](img/dco_noise_tt.png)

The plot is drawn by `make dco-noise-plot NOISE_RUN=<run folder>` (`scripts/plot_dco_noise.py`) from
the tt run's `noise_details.json`.

The landed ring before the repair, from the same bench at commit 4b8cb29:

| corner | f0, band, fine | L(1 MHz), 32 points | 16 points | white term alone | flicker corner |
|---|---|---|---|---|---|
| tt | 2.8756 GHz, 34, 1190 | -84.45 dBc/Hz | -84.56 | -87.44 | 7.16 kHz (6.98 from 16 points) |
| ss_hot | 2.8735 GHz, 58, 856 | -81.84 dBc/Hz | -81.84 | -85.01 | 13.25 kHz (13.14) |
| ff_cold | 2.8746 GHz, 8, 1340 | -87.06 dBc/Hz | -87.26 | -89.08 | 5.35 kHz (5.04) |

The 16 points lie within 0.11, 0.01 and 0.19 dB of the 32 at tt, ss_hot and ff_cold, inside the
0.5 dB required.

L(1 MHz) by source group, dBc/Hz, and each group's share of the flicker corner:

| group | tt | ss_hot | ff_cold |
|---|---|---|---|
| pairs | -90.2 (0.06 kHz) | -87.7 (0.18 kHz) | -91.9 (0.01 kHz) |
| loads | -92.4 (0.61 kHz) | -89.7 (0.28 kHz) | -94.1 (1.35 kHz) |
| tails | -96.2 (1.90 kHz) | -94.3 (7.62 kHz) | -97.6 (0.47 kHz) |
| bias line | -87.5 (4.32 kHz) | -84.8 (4.63 kHz) | -91.4 (3.44 kHz) |
| fine bank | -108.4 (0) | -105.5 (0) | -110.4 (0) |
| band switches and holds | -104.8 (0) | -102.5 (0) | -108.7 (0) |
| rest | -111.3 (0.27 kHz) | -106.3 (0.55 kHz) | -115.9 (0.08 kHz) |
| total | -84.45 (7.16 kHz) | -81.84 (13.25 kHz) | -87.06 (5.35 kHz) |


The bias line leads at 1 MHz at tt and ss_hot and is level with the pairs at ff_cold. Its noise
reaches all four tails through tb, whose filter (1.0 k and 942 fF, 170 MHz) passes the bias block's
noise below the block's own 1.5 MHz pole, and it is the same in every stage, so it adds 6 dB over four
independent stages. Above about 3 MHz it
falls away and the pairs and loads lead, as the plot shows. The model takes L(1 MHz) as white FM at
every offset, so above a few MHz its DCO noise is pessimistic by up to the bias line's share.

## Checks

The slow term's weighting is checked by `python3 benches/model_noise.py --bias-check` (bench noise's
script with its environment at tt, commit 4b8cb29, schematic): a DC current of 2 uA each way into tb
moved the ring 9.43 MHz/uA in two transients, against 10.11 MHz/uA from the ISF's mean with each bias
point's change of the currents into o0p and o0n, the four stages in amplitude. The estimate's weighting
is 7% high there, so the bias line's part of L(1 MHz) may be up to 0.6 dB high. The other checks are in
`tests/test_noise.py`: the known answers of doc/benches.md, the slow term of a current switched with
the bias against its integral, independent sources that a single process would cancel, the
periodic spline, the raw file and element reader with garbled inputs, and the groups adding up to the
total within 1%.

The 1/f noise that modulates the band and fine capacitances through their gates and vxb is left out,
since it is not a current at a held bias point. The cycle's mean of the density at f0 is counted in the
white term and again in the slow term, under half a percent of the total at tt.
