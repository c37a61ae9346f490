# sprigclk crossings

The sign-off corners pair slow transistors with heat and low supplies, and fast ones with cold and
high supplies. The crossings are the corners between them. Each block's shortest bench runs once at
each crossing on the schematic and is held to the block's own figures. `make crossings` runs them
(`benches/crossings.py`, two `signoff sim` runs at a time on one core each, 42 runs) and writes the
tables below. The configuration is `benches/crossings.toml`, and each run's folder is
`build/crossings/CORNER/BENCH`. A run that signoff voids, a figure that is missing or not a number and
a run stopped at signoff's 30-minute limit never pass, and `make crossings` then exits non-zero.

## Corners

| crossing | MOS | HBT | res, cap | temperature | vdd | vddh |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | -40 C | 1.14 V | 2.375 V |
| ff_hot_low | ff | bcs | bcs | 125 C | 1.14 V | 2.375 V |
| ff_hot_high | ff | bcs | bcs | 125 C | 1.26 V | 2.625 V |
| tt_wcs | tt | typical | wcs | 27 C | 1.2 V | 2.5 V |
| tt_bcs | tt | typical | bcs | 27 C | 1.2 V | 2.5 V |

Bench stress runs at ff_hot_high alone, which is the condition of row `hbt_stress` (ff_cold at 125 C
and vddh 2.625 V). The divider also runs at ff_cold at 5.2 GHz, above the DCO's top band there
(4.89 GHz in bench dco_tune), as `div_r1.sp` allows with `--at fck=5.2e9`.

## Benches

Every block bench is the one that the sign-off or review runs use, except the DCO's. Bench dco_tune
reads all 64 bands at both fine ends and then six vdd-pushing runs, so the crossings run a shorter deck,
`benches/dco_ends.sp`. It is dco_tune's rig, settle times, windows and crossing fit (doc/benches.md) on
bands 0, 1, 31, 32, 62 and 63, read at fine 0 going up and at fine 2047 coming down. f_low_ghz is band 0
at fine 0 and f_high_ghz band 63 at fine 2047. The overlap is read for the pairs 0 and 1, 31 and 32 (the
middle carry, where every band bit changes) and 62 and 63, over the larger fine range of the pair as in
dco_tune. The bands in between are not read, so the span assumes their chain holds as it does at the
sign-off corners, where dco_tune gives an overlap of at least 0.56 in every pair. Coming down, a band's
window is 3.15 periods of the lower of the last reading and its own reading at fine 0. In a first try at
tt, the move from band 62 to band 32 left a window of 3.15 periods at 4.1 GHz, which held two crossings.
With that rule the deck reads 2.140 to 4.149 GHz and an overlap of 0.567 at tt in 35 s (`signoff sim
benches/crossings.toml dco_ends --corner tt` at commit 56c73e2, schematic), as dco_tune does.

divbuf has no bench of its own. It drives the divider from a ring node fixture in div_r1 and
div_timing, so the divider's counts judge it, and it loads the ring in dco_ends and stress.

The limits below are the specification's block figures and the benches' own checks. The phase
buffer's 20 to 80% edge at the lane samplers must stay within 60 ps. The DTC's upper limit is its
largest LSB (3.5 ps) over 255 codes, and the bias must leave its zero state (100 uA nominal on
i_dco). The reference receiver has no figure of its own besides its edges, so it passes when every edge
is found, and its delay, edges and duty are printed.

## Results

<!-- results -->

From `make crossings` at commit 56c73e2, schematic, every run on one core.

| bench | block | passes when |
|---|---|---|
| bias | bias from a supply ramp, its outputs forced over 0.6 to 1.4 V | i_dco_ua >= 50 (the core left its zero state), t_start_us >= 0 (settled within the run), compl_max_pct <= 2 |
| dco_ends | dco with every load it has in the top (dco_rig) | failed_windows = 0, f_low_ghz <= 2.8, f_high_ghz >= 3, overlap_min >= 0.3 |
| phbuf | phbuf from a ring stage into four lane samplers | edge_2080_ps <= 60 |
| div_r1 | div behind divbuf on a ring node fixture, p = 0, 12, 13, 14 | ck8_per_div_p0 = 2, ck8_per_div_p12 = 3, ck8_per_div_p13 = 3, ck8_per_div_p14 = 3, n_p0 15.5 to 16.5, n_p12 27.5 to 28.5, n_p13 28.5 to 29.5, n_p14 29.5 to 30.5 |
| div_timing | two divs behind divbufs, p written 3 and 7 ns after div_out, four resets | timing_errors = 0, reset_errors = 0, held_high = 0 |
| dtc_range | dtc from the divider's output stage, codes 0 and 255 | failed_edges = 0, range_ps 400 to 892.5 (LSB at most 3.5 ps) |
| bbpd_r5 | bbpd from refbuf and the dtc, lead swept -20 to +20 ps | failed_meas = 0, sign_changes = 1, zero_ps -5 to 5, wrong_beyond_5ps = 0, unheld_steps = 0, bb_delay_ps <= 1000 |
| refbuf | refbuf from the 50 ohm source into the detector | failed_meas = 0 |
| stress | every block together, the largest Vce and the bias devices' base currents | vce_max_v <= 1.6, base_reversed = 0 |

### ss_cold

| bench | figures | result | minutes | command |
|---|---|---|---|---|
| bias | i_dco_ua 92.07, t_start_us 0.5993, compl_max_pct 0.1625, vbg_v 1.044, swing_track 0.2001 | pass | 0.0 | `signoff sim benches/crossings.toml bias --corner ss_cold` |
| dco_ends | failed_windows 0, f_low_ghz 1.859, f_high_ghz 4.007, overlap_min 0.5767, overlap_low 0.6944, overlap_mid 0.6417, overlap_high 0.5767, range_low_mhz 53.97, range_high_mhz 166.6 | pass | 0.8 | `signoff sim benches/crossings.toml dco_ends --corner ss_cold` |
| phbuf | edge_2080_ps 48.55, swing_v 0.1803, delay_ps 22.12, power_mw 1.564 | pass | 0.1 | `signoff sim benches/crossings.toml phbuf --corner ss_cold` |
| div_r1 | ck8_per_div_p0 2, ck8_per_div_p12 3, ck8_per_div_p13 3, ck8_per_div_p14 3, n_p0 16, n_p12 28, n_p13 29, n_p14 30, td_p0 51.96, td_p12 53.05, power_mw 5.38 | pass | 4.7 | `signoff sim benches/crossings.toml div_r1 --corner ss_cold` |
| div_timing | timing_errors 0, reset_errors 0, held_high 0, edge_dev_ps 1.78, n27 10, n31 6, p2_changes 18, first_cycles_a1 11.16 | pass | 24.9 | `signoff sim benches/crossings.toml div_timing --corner ss_cold` |
| dtc_range | failed_edges 0, range_ps 477.8, delay0_ps 932.4, settle_ps 0 | pass | 0.1 | `signoff sim benches/crossings.toml dtc_range --corner ss_cold` |
| bbpd_r5 | failed_meas 0, sign_changes 1, zero_ps -1.576, wrong_beyond_5ps 0, unheld_steps 0, bb_delay_ps 881.5, lead_err_ps 0.08862, power_mw 1.549 | pass | 7.4 | `signoff sim benches/crossings.toml bbpd_r5 --corner ss_cold` |
| refbuf | failed_meas 0, delay_ps 242.3, rise_ps 43.64, fall_ps 33.56, duty 0.5001, settle_ps 0.0358, power_mw 0.01956 | pass | 0.9 | `signoff sim benches/crossings.toml refbuf --corner ss_cold` |

### ff_hot_low

| bench | figures | result | minutes | command |
|---|---|---|---|---|
| bias | i_dco_ua 108.2, t_start_us 0.4267, compl_max_pct 0.2192, vbg_v 1.034, swing_track 0.1983 | pass | 0.0 | `signoff sim benches/crossings.toml bias --corner ff_hot_low` |
| dco_ends | failed_windows 0, f_low_ghz 2.456, f_high_ghz 4.39, overlap_min 0.5914, overlap_low 0.6014, overlap_mid 0.6034, overlap_high 0.5914, range_low_mhz 46, range_high_mhz 116.2 | pass | 0.6 | `signoff sim benches/crossings.toml dco_ends --corner ff_hot_low` |
| phbuf | edge_2080_ps 42.73, swing_v 0.1551, delay_ps 19.78, power_mw 1.591 | pass | 0.1 | `signoff sim benches/crossings.toml phbuf --corner ff_hot_low` |
| div_r1 | ck8_per_div_p0 2, ck8_per_div_p12 3, ck8_per_div_p13 3, ck8_per_div_p14 3, n_p0 16, n_p12 28, n_p13 29, n_p14 30, td_p0 242.6, td_p12 243.6, power_mw 6.415 | pass | 4.2 | `signoff sim benches/crossings.toml div_r1 --corner ff_hot_low` |
| div_timing | timing_errors 0, reset_errors 0, held_high 0, edge_dev_ps 0.3304, n27 10, n31 6, p2_changes 18, first_cycles_a1 10.7 | pass | 22.6 | `signoff sim benches/crossings.toml div_timing --corner ff_hot_low` |
| dtc_range | failed_edges 0, range_ps 532.3, delay0_ps 616.6, settle_ps 0.0004 | pass | 0.1 | `signoff sim benches/crossings.toml dtc_range --corner ff_hot_low` |
| bbpd_r5 | failed_meas 0, sign_changes 1, zero_ps -1.474, wrong_beyond_5ps 0, unheld_steps 0, bb_delay_ps 582.3, lead_err_ps 0.04417, power_mw 2.007 | pass | 7.7 | `signoff sim benches/crossings.toml bbpd_r5 --corner ff_hot_low` |
| refbuf | failed_meas 0, delay_ps 130.9, rise_ps 33.61, fall_ps 27.77, duty 0.4998, settle_ps 0, power_mw 0.08181 | pass | 0.9 | `signoff sim benches/crossings.toml refbuf --corner ff_hot_low` |

### ff_hot_high

| bench | figures | result | minutes | command |
|---|---|---|---|---|
| bias | i_dco_ua 108.3, t_start_us 0.363, compl_max_pct 0.177, vbg_v 1.035, swing_track 0.1985 | pass | 0.0 | `signoff sim benches/crossings.toml bias --corner ff_hot_high` |
| dco_ends | failed_windows 0, f_low_ghz 2.456, f_high_ghz 4.392, overlap_min 0.5947, overlap_low 0.6043, overlap_mid 0.6066, overlap_high 0.5947, range_low_mhz 46.36, range_high_mhz 117.2 | pass | 0.6 | `signoff sim benches/crossings.toml dco_ends --corner ff_hot_high` |
| phbuf | edge_2080_ps 42.53, swing_v 0.1617, delay_ps 19.82, power_mw 1.832 | pass | 0.1 | `signoff sim benches/crossings.toml phbuf --corner ff_hot_high` |
| div_r1 | ck8_per_div_p0 2, ck8_per_div_p12 3, ck8_per_div_p13 3, ck8_per_div_p14 3, n_p0 16, n_p12 28, n_p13 29, n_p14 30, td_p0 214.7, td_p12 215.6, power_mw 7.291 | pass | 3.9 | `signoff sim benches/crossings.toml div_r1 --corner ff_hot_high` |
| div_timing | timing_errors 0, reset_errors 0, held_high 0, edge_dev_ps 0.3304, n27 10, n31 6, p2_changes 18, first_cycles_a1 10.62 | pass | 11.1 | `signoff sim benches/crossings.toml div_timing --corner ff_hot_high` |
| dtc_range | failed_edges 0, range_ps 513.1, delay0_ps 541, settle_ps -0.0016 | pass | 0.1 | `signoff sim benches/crossings.toml dtc_range --corner ff_hot_high` |
| bbpd_r5 | failed_meas 0, sign_changes 1, zero_ps -1.461, wrong_beyond_5ps 0, unheld_steps 0, bb_delay_ps 619.8, lead_err_ps 0.04702, power_mw 2.344 | pass | 8.6 | `signoff sim benches/crossings.toml bbpd_r5 --corner ff_hot_high` |
| refbuf | failed_meas 0, delay_ps 110.4, rise_ps 29.88, fall_ps 24.59, duty 0.4998, settle_ps 0, power_mw 0.1382 | pass | 0.9 | `signoff sim benches/crossings.toml refbuf --corner ff_hot_high` |
| stress | vce_max_v 1.563, base_reversed 0, vce_bias_v 1.063, vce_dco_v 1.371, vce_divbuf_v 1.45, vce_phbuf_v 1.492, vce_div_v 1.496, vce_bbpd_v 1.563, ib_bias_min_ua 0.0156, f_dco_ghz 3.257, div_cycles 27 | pass | 2.3 | `signoff sim benches/crossings.toml stress --corner ff_hot_high` |

### tt_wcs

| bench | figures | result | minutes | command |
|---|---|---|---|---|
| bias | i_dco_ua 90.76, t_start_us 0.5265, compl_max_pct 0.1645, vbg_v 1.039, swing_track 0.1987 | pass | 0.0 | `signoff sim benches/crossings.toml bias --corner tt_wcs` |
| dco_ends | failed_windows 0, f_low_ghz 1.851, f_high_ghz 3.793, overlap_min 0.5596, overlap_low 0.5864, overlap_mid 0.5723, overlap_high 0.5596, range_low_mhz 38.45, range_high_mhz 127.1 | pass | 0.6 | `signoff sim benches/crossings.toml dco_ends --corner tt_wcs` |
| phbuf | edge_2080_ps 48.05, swing_v 0.1661, delay_ps 21.73, power_mw 1.532 | pass | 0.1 | `signoff sim benches/crossings.toml phbuf --corner tt_wcs` |
| div_r1 | ck8_per_div_p0 2, ck8_per_div_p12 3, ck8_per_div_p13 3, ck8_per_div_p14 3, n_p0 16, n_p12 28, n_p13 29, n_p14 30, td_p0 309.7, td_p12 310.7, power_mw 5.667 | pass | 3.4 | `signoff sim benches/crossings.toml div_r1 --corner tt_wcs` |
| div_timing | timing_errors 0, reset_errors 0, held_high 0, edge_dev_ps 1.51, n27 10, n31 6, p2_changes 18, first_cycles_a1 10.9 | pass | 9.3 | `signoff sim benches/crossings.toml div_timing --corner tt_wcs` |
| dtc_range | failed_edges 0, range_ps 501.7, delay0_ps 696.7, settle_ps -0.0003 | pass | 0.1 | `signoff sim benches/crossings.toml dtc_range --corner tt_wcs` |
| bbpd_r5 | failed_meas 0, sign_changes 1, zero_ps 0.4692, wrong_beyond_5ps 0, unheld_steps 0, bb_delay_ps 624.4, lead_err_ps 0.03499, power_mw 1.726 | pass | 7.3 | `signoff sim benches/crossings.toml bbpd_r5 --corner tt_wcs` |
| refbuf | failed_meas 0, delay_ps 160, rise_ps 35.64, fall_ps 27.17, duty 0.4998, settle_ps 0.0009, power_mw 0.04204 | pass | 0.8 | `signoff sim benches/crossings.toml refbuf --corner tt_wcs` |

### tt_bcs

| bench | figures | result | minutes | command |
|---|---|---|---|---|
| bias | i_dco_ua 111.3, t_start_us 0.4071, compl_max_pct 0.1661, vbg_v 1.043, swing_track 0.2008 | pass | 0.0 | `signoff sim benches/crossings.toml bias --corner tt_bcs` |
| dco_ends | failed_windows 0, f_low_ghz 2.502, f_high_ghz 4.577, overlap_min 0.576, overlap_low 0.5987, overlap_mid 0.5821, overlap_high 0.576, range_low_mhz 46.75, range_high_mhz 128.1 | pass | 0.6 | `signoff sim benches/crossings.toml dco_ends --corner tt_bcs` |
| phbuf | edge_2080_ps 42.16, swing_v 0.1763, delay_ps 19.92, power_mw 1.874 | pass | 0.1 | `signoff sim benches/crossings.toml phbuf --corner tt_bcs` |
| div_r1 | ck8_per_div_p0 2, ck8_per_div_p12 3, ck8_per_div_p13 3, ck8_per_div_p14 3, n_p0 16, n_p12 28, n_p13 29, n_p14 30, td_p0 244.4, td_p12 245.6, power_mw 6.928 | pass | 3.4 | `signoff sim benches/crossings.toml div_r1 --corner tt_bcs` |
| div_timing | timing_errors 0, reset_errors 0, held_high 0, edge_dev_ps 0.4304, n27 10, n31 6, p2_changes 18, first_cycles_a1 10.71 | pass | 10.4 | `signoff sim benches/crossings.toml div_timing --corner tt_bcs` |
| dtc_range | failed_edges 0, range_ps 458.9, delay0_ps 667.3, settle_ps -0.0004 | pass | 0.1 | `signoff sim benches/crossings.toml dtc_range --corner tt_bcs` |
| bbpd_r5 | failed_meas 0, sign_changes 1, zero_ps -1.523, wrong_beyond_5ps 0, unheld_steps 0, bb_delay_ps 553.8, lead_err_ps 0.02581, power_mw 2.083 | pass | 7.3 | `signoff sim benches/crossings.toml bbpd_r5 --corner tt_bcs` |
| refbuf | failed_meas 0, delay_ps 157.3, rise_ps 35.78, fall_ps 27.15, duty 0.4998, settle_ps 0, power_mw 0.04478 | pass | 0.9 | `signoff sim benches/crossings.toml refbuf --corner tt_bcs` |

### ff_cold

| bench | figures | result | minutes | command |
|---|---|---|---|---|
| div_r1 at fck = 5.2e9 | ck8_per_div_p0 2, ck8_per_div_p12 3, ck8_per_div_p13 3, ck8_per_div_p14 3, n_p0 16, n_p12 28, n_p13 29, n_p14 30, td_p0 91.5, td_p12 92.44, power_mw 7.648 | pass | 6.3 | `signoff sim benches/crossings.toml div_r1 --corner ff_cold --at fck=5.2e9` |

<!-- end of results -->

## Findings

Every bench passes at every crossing, and no block needed a change. The minutes are wall time on the
shared 8-core host with two runs at once. The whole of `make crossings` took 76 minutes, and its
longest run (div_timing at ss_cold, 24.9 minutes) stayed inside signoff's 30-minute limit.

The DCO's span (1.851 to 2.502 GHz at the bottom, 3.793 to 4.577 GHz at the top), the DTC's range
(458.9 to 532.3 ps) and the detector's zero (-1.58 to +0.47 ps) stay inside what the sign-off corners
give: 1.746 to 2.608 GHz, 3.395 to 4.892 GHz, 448.78 to 579.68 ps (README) and -3.60 to +2.49 ps
(bbpd_r5, doc/failures.md). The detector's bb delay is the exception. bb settles 881.5 ps after the
reference edge at ss_cold, against 817.5 ps at ss_hot and the 1 ns within which bb must be valid, so
118 ps of margin is left there. The ss_hot figure is from `signoff sim benches/crossings.toml bbpd_r5
--corner ss_hot` on the same netlist (commit 56c73e2, schematic, 7.2 minutes), which also gives the
zero at -3.60 ps. At ff_hot_high bench stress reads the largest Vce of `make stress` (1.563 V, the
detector cascode), because the two runs have the same transistors, passives, supplies and temperature.
