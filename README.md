# sprigclk

sprigclk is an eight-phase 2.8 to 3.0 GHz receive clock for a quad-lane serial receiver on IHP SG13G2:
a fractional-N bang-bang digital PLL from a 100 MHz reference. A four-stage HBT CML ring DCO with 6-bit
MIM bands and an 11-bit attenuated fine bank gives eight phases 45 degrees apart through CML buffers;
a CML/TSPC 2/3-chain divider swings between 28 and 30 under a first-order accumulator; a DTC cancels
the fractional phase before a CML bang-bang detector. The logic is synthesisable SystemVerilog: the
loop filter (proportional-integral with one extra pole and acquisition gears) working in linear fine
codes that are bent to the binary node's steps, the accumulator, the DTC code with its LMS gain loop,
a loop-gain calibration scaled by the fine step that each start measures, a start-up sequencer with a
frequency-counter band search, lock and loss-of-lock detection, and an APB register block. It is co-simulated with the
transistors in ngspice, and a C++ event-driven loop model runs around the Verilated logic. Its technique: the DCO fine step is chosen
by quantisation theory, at or below the locked loop's rms frequency deviation.

```
 ref_in (100 MHz, 50 ohm) -> [refbuf] -> ref_ck ----------------------+------> clk_log = not ref_ck
                                                                      |
            +--> [dtc] -- dtc_out --> [bbpd: 2 edge flags, CMOS-to-CML, CML latch, latch, to CMOS] -- bb
            |     ^ d[7:0]                                                             |
         div_out  |                                         +--------------------------v---------+
            |     +-----------------------------------------| logic (rtl/, 1.2 V): loop_filter,  |
         [div] <- p[3:0] (N = 16 + p), rst -----------------| gears, frac_acc, dtc_ctrl,         |
  3 x CML 2/3 + TSPC 2/3, ck8 ----------------------------->| fine_decode (sprig_core)           |
            ^                                               +--------------+---------------------+
         [divbuf] on stage 0, biased replicas on stages 1-3                |  cb[5:0], ft[14:0], fb[6:0]
            |                                                              v
         [dco] 4-stage HBT CML ring, 6-bit MIM bands, 11-bit attenuated fine bank
            |
   8 phases -> [phbuf] x8 -> lanes' CML samplers
 [bias] HBT bandgap -> VBG/R currents (swing tracks the resistor corner) to every CML block
```

## Results

Nothing here is extracted from a layout: no block is drawn yet. The closed-loop runs are noiseless
(ngspice's devices are silent in transient), so their phase error is the loop's own bang-bang limit
cycle and fractional residue, not random jitter.

The closed loop is signed off in the specification's two-run form. The settling run has the DCO, its
buffers and the divider as stand-ins (benches/behav), with the DTC, detector, reference receiver and
bias on transistors and the RTL co-simulated. The DCO's is fitted in the same bench to the corner's
ring with every load it has in the top (the divider itself included), and its table is then moved onto
the whole top's frequency, which a short open-loop run of the top measures. The divider's follows it,
and the buffers' are fixed. The run starts 50 ps from lock in the x8 gear and runs until the gear has
tracked 16 cycles, then 40 more, which are judged. The transistor run has every analog block on
transistors for ten reference cycles, started in lock with a phase step in the x8 gear at the settling
run's preset, with the stand-ins placed on the top's divided edges for its alignment; it runs beside
the settling run. doc/benches.md describes the stand-ins.

| figure | value | limit | from | run |
|---|---|---|---|---|
| settling run at tt: peak phase error, last 40 cycles (`lock_typical`, `lock`) | 5.49 ps (settled from cycle 18) | 15 ps | schematic (DTC, detector with its edge flags, receiver, bias), stand-ins (DCO fitted to the ring with every top load, its binary node's bend included, and moved onto the whole top's frequency, divider on it, fixed buffers), RTL co-simulated | CI's `signoff run` on a clean clone of f9e7aba, bench loop at tt |
| the same at ss_hot and ff_cold (`lock`) | ss_hot 7.45 ps (settled from cycle 7), ff_cold 3.71 ps (from cycle 22) | 15 ps | as above | CI's `signoff run` on a clean clone of f9e7aba, bench loop |
| transistor run at tt, ss_hot and ff_cold: divider periods off their modulus, corrections of the wrong sign (`lock_count`, `lock_sign`) | 0, 0 at each corner over 10 cycles | 0, 0 | schematic, every block, RTL co-simulated | CI's `signoff run` on a clean clone of f9e7aba, bench loop |
| model against the transistor run (`model_agreement`) | 5.99% at tt, 7.00% at ff_cold; 89.33% at ss_hot (missed: the model's step start acts on a decision from before its placed edge, doc/benches.md) | 20% | model on the bench's own parameter file against the schematic | CI's `signoff run` on a clean clone of f9e7aba, bench loop |
| analog power at tt (`power`) | 38.06 mW (DCO 12.79, phase buffers 12.80, divider 6.21, divider buffers 2.51, detector 1.87, bias 1.76) | 45 mW | schematic | CI's `signoff run` on a clean clone of 9187b08, bench power |
| adjacent phase spacing (`phase_spacing_corners`, `phase_spacing`) | 0.026, 0.028, 0.022 ps at tt, ss_hot, ff_cold; 2.65 to 4.78 ps over 20 mismatch samples at tt (missed in 4) | 4 ps | schematic | CI's `signoff run` on a clean clone of 9187b08, bench phases |
| divider modulus timing and reset (`div_timing`, `div_reset`) | 0 and 0 at every corner | 0, 0 | schematic | CI's `signoff run` on a clean clone of 9187b08, bench div_timing |
| crossings (ss -40 C, ff 125 C at low and high supplies, tt with wcs and bcs passives) | every block within its figures in 42 runs | | schematic | `make crossings` at commit 56c73e2, doc/crossings.md |
| loop bench presets at tt | band 34, fine 1304, mean fine step 36.1 kHz, DCO settling 0.94 ns, phase jump -22.6 fs a code, DTC LSB 1.881 ps; the fitted table 0.69 codes above the whole top (16.96 at ss_hot, -12.17 at ff_cold), moved onto it (doc/benches.md) | | schematic | `signoff sim signoff/sprigclk.toml loop --corner tt` at commit 3a85ee3 |
| gear rule in closed loop (review L1, P1, P2, Q1) | 18 cases (code taken 0.01 to 2 ns late, presets 0 and +-15 MHz, two words) reach x1 and stay within 15 ps from cycle 111 at the latest, 2.7 ps over their last 40 cycles; unbalanced limit cycles never shift | | RTL against the bench's event model | `make test` (tests/rtl/tb_sprig_core.sv, commit f9e7aba) |
| cold start and loss of lock (review R2, R9, S1, S4, M1, Q2) | 4 words from 28.0 to 30.0 at 8 divider phases lock 4.63 to 6.07 us after run, 24 words across bands 31 to 34 4.54 to 6.01 us; the fine step measured at a start within 4% at mean steps of 27, 36 and 49 kHz; no loss of lock in 30000 locked cycles with 3 ps detector noise and the DCO's walk; a rail reached in tracking below band 30 hops the right way, one passed in x32 does not (above the band's top a listed miss: the hop depends on the slip's phase); after a half-period reference jump the divider reset is released by a reference edge and lock returns 272 cycles after lol_seen | cold start 10 us (model) | RTL against the bench's event model (64 bands, 2.1 to 4.1 GHz, 36 kHz mean fine step with the binary node's shape) | `make test` (tests/rtl/tb_sprig_core.sv, commit f9e7aba) |
| logic bench around the C++ model (`logic_bench`, `logic_reset`) | 0 failures of 29 checks: cold start at four words from 28.0 to 30.0 at four phases (4.54 to 5.51 us, search 1.28 us), relock after a write of 28.85, 20 MHz/ms drift, torn-free STATUS reads across fine 511 to 512, no false loss of lock in 2 x 10^6 noisy cycles at two words, fail state for an unreachable word and a saturated DTC; 0 unknown outputs after four resets in Icarus | 0, 0 | model on tests/cases/model_tt.json (bench model at tt, commit 2dc94b8), RTL | `make logic` at commit f9e7aba |
| model rows at tt, ss_hot and ff_cold (`fine_step`, `quant_match`, `sdf_growth_pi`, `sdf_growth_pole`, `coldstart`, `relock`, `bandwidth`, `phase_margin`, `jitter`, `spur`) | fine_step_ratio 0.476, 0.434, 0.481 (largest step 46.0, 49.6, 39.0 kHz); quant_ratio 1.016, 1.018, 1.015; sdf_growth_pi 2.71, 2.71, 2.72 (missed; a / b 1.16, 1.17, 1.16); sdf_growth_pole 1.013, 1.013, 1.014; coldstart 6.50, 7.38, 7.84 us (medians 5.34, 6.07, 6.05 us); relock 4.98, 5.13, 4.22 us; bandwidth 2.42, 2.54, 2.35 MHz (each the word farthest from 3 MHz; linear 2.58, 2.65, 2.50); phase margin 68.6, 68.6, 68.4 degrees; jitter 3.03, 3.46, 2.52 ps (an estimate from .noise and the ring's ISF); spur -55.4, -57.8, -56.5 dBc | rows of the specification | the model on the parameters bench model measured at that corner (schematic), GAIN at its reset, TUNE written from the corner's band spacing and step | CI's `signoff run` on a clean clone of f9e7aba, bench model |
| bandwidth at the segment ends (`bandwidth_ends_low`, `bandwidth_ends_high`, `phase_margin_ends`, the project's own rows) | 2.29 to 3.02 MHz over tt, ss_hot, ff_cold, ss at -40 C and ff at 125 C, words whose locked code sits at code 4 or 123 of a segment near 2.8 and 3.0 GHz (tt 2.31 to 2.83, ss_hot 2.66 to 2.87, ff_cold 2.40 to 2.96, ss -40 C 2.29 to 3.02, ff 125 C 2.55 to 2.90); margin 68.2 degrees at least. The earlier logic read 1.29 to 4.22 MHz on the same bench (doc/benches.md) | 2 to 4 MHz, 50 degrees | the model on bench model's parameter files of five corners (tests/cases/corners, schematic) | CI's `signoff run` on a clean clone of f9e7aba, bench bandwidth_ends |
| DTC gain G at lock (review M14, Q3; plan budget 100 us) | within 2% of its final value 8.2, 5.9 and 7.05 us after lock, worst of the six spur words from reset (G reset 2957 at 28.75, scaled with 1/FCW; wrap gear, and the probe gear within 2^-8 of an integer word); detector time error over the first 100 us at 28 + 2^-10 3.51, 4.01, 2.86 ps rms | | as the model rows | as the model rows |
| DCO phase noise estimate (bench noise, the noise part of bench model) | L(1 MHz) -90.07 dBc/Hz at tt, -88.60 at ss_hot, -91.33 at ff_cold (plan budgets -91.5, -90 and -92, missed after four recorded attempts), the pairs the largest part (doc/noise.md); 1/f^3 corner 17.7, 32.0 and 15.6 kHz; the landed ring read -84.45, -81.84 and -87.06 | | schematic, an estimate from the ring's ISF (48 charge kicks) and .noise at 32 bias points, every element apart | `signoff sim benches/review.toml noise --corner C` on the netlist of commit 22a4904 (ff_cold: bench model's noise part) |
| DTC LSB and range at typical, code 0 to 255 (`dtc_range`) | 1.882 ps, 479.75 ps (range 448.78 ps at ff_cold, 579.68 ps at ss_hot: met) | range >= 400 ps | schematic | `make r6`; range at every corner: CI's `signoff run` on a clean clone of d7d3890, bench dtc |
| DTC INL after a gain-offset fit (review R6) | 0.081 ps | | schematic | `make r6` |
| detector: sign changes over -20 to +20 ps, zero (review R5, P5) | 1, at -1.52 ps (ss_hot -4.60 ps, ff_cold +1.49 ps) before the detector's collector resistors; bench model's fitted zero with them -2.24, -3.36 and +1.33 ps at tt, ss_hot and ff_cold | within 5 ps | schematic | `make r5 CORNER=...`; CI's `signoff run` on a clean clone of aa2f519, bench model |
| detector: leads over a whole reference period slipped in 100 ps steps (review L3) | 50%, window 0.04 to 4.94 ns before the reference edge (ss_hot 51%, -0.05 to 4.95 ns) | 50% +- 2% | schematic | `make l3 CORNER=...` |
| divider reset: releasing edge to the first div_out edge, four phases (review S4) | 10.80 input cycles at each (9 and the divider's delay), then periods of 16 + p | | schematic | `signoff sim benches/review.toml div_timing --corner tt` |
| divider: ck8 pulses per div_out period at p = 0, 12, 13, 14 (review R1) | 2, 3, 3, 3 (N = 16, 28, 29, 30) | | schematic | `make r1` |
| DCO tuning span and band overlap (`range_low`, `range_high`, `band_overlap`, review R4, M7) | with 25 fF of route estimate inside each ring node: tt 2.140 to 4.149 GHz, overlap 0.56; ss_hot 1.746 to 3.395 GHz, 0.56; ff_cold 2.608 to 4.892 GHz, 0.56: met; DCO 12.80, 10.70 and 14.99 mW; vdd pushing at fine 0, 1024 and 2047: -2.4, 0 and 2.2 MHz/V at tt, -8.6, -2.4 and 3.4 at ss_hot, 0.8, 1.4 and 2.0 at ff_cold | <= 2.8 and >= 3.0 GHz, >= 0.30 | schematic, lanes as their linear fit | CI's `signoff run` on a clean clone of aa2f519, bench dco_tune |
| DCO largest fine step near 2.875 GHz (review R11) | tt 46.5 kHz (mean 33.7 kHz, fine range 69.1 MHz in band 32); the model bench's fitted tables give 46.0, 49.6 and 39.0 kHz at tt, ss_hot and ff_cold | | schematic, lanes as their linear fit | `signoff sim benches/review.toml dco_fine --corner tt` on the netlist of commit 39b25dd; CI's `signoff run` on a clean clone of f1448f4, bench model |
| HBT stress at ff, 125 C and vddh 2.625 V (`hbt_stress`), bias base currents (`bias_base_current`) | largest Vce 1.563 V, the detector (the DCO 1.37, divider 1.50, divbuf 1.45, phbuf 1.49, bias 1.06 V); no base current reversed at tt, ss_hot, ff_cold and that crossing (smallest 0.012, 0.034, 0.004 and 0.016 uA) | 1.6 V, none | schematic | CI's `signoff run` on a clean clone of aa2f519, bench stress |

Not met yet or not built (sdf_growth_pi on the model; the model's agreement at ss_hot; the tone-read
bandwidth at words within about 0.06 of an integer; the phase spacing under mismatch; the flow, the
layout):
`signoff/pending`, with each reason. The
review findings and their status: `doc/design_review.rst`. Design failures met on the way, with cause
and fix: `doc/failures.md`.

![lock transient at typical](doc/img/lock_tt.png)

The whole loop on transistors at typical, every block and the RTL co-simulated, settled and held
(noiseless): `make loop-full` at commit 01dc086, schematic, 5.76 ps over its last 40 cycles, settled from
cycle 22, drawn by `make lock-plot LOOP_RUN=build/signoff/loop_full/spec/loop_full/tt`
(scripts/plot_lock.py). The shaded window is the one `lock_error_ps` judges.

![output phase noise by source at typical](doc/img/phase_noise_tt.png)

Output phase noise at typical, FCW 28.75, by source: the linearised loop's terms at the locked run's
sigma_t (4.54 ps), gains and mean fine step, and the event-driven model's own spectrum of that run
(`make noise-plot`, `sprigmodel --sources` on tests/cases/model_tt.json, bench model's tt file; model,
an estimate from .noise and the ring's ISF). The DCO leads above about 60 kHz. Below about 1 MHz the
event-driven run reads 2 to 10 dB above the linearised sum, which takes the sign's error as white;
that difference is not resolved.

![DCO tuning at typical](doc/img/dco_tune_tt.png)

The DCO's tuning curves and the fine codes of band 33 at typical (schematic, the lanes as their linear
fit): `make r4`, `make r11` and `make tune-plot` (scripts/plot_tune.py). The benches' method is in
`doc/benches.md`.

## Set-up and the two commands

On a fresh machine of this kind (ngspice 45 with d_cosim, Icarus Verilog 13, Verilator, Yosys, the IHP
SG13G2 kit under $PDK_ROOT and `signoff` on PATH):

    sh scripts/setup.sh && make loop     # main job: the closed loop at typical, two-run form
    sh scripts/setup.sh && make test     # the project's own tests

`make loop` runs `signoff sim signoff/sprigclk.toml loop --corner tt` (about 12 minutes on
two cores). It prints the loop's figures, with progress every ten cycles, and judges `lock_typical`,
`lock`, `lock_count`, `lock_sign` and `model_agreement` at tt, all met there. `make loop-full`
runs the whole loop on transistors at typical, settled and held, outside CI (about an hour). `make test` runs
the measurement code's tests, the DTC fit's tests, every RTL bench, lint and synthesis,
and the loop model's tests.

## Sign-off

The project needs `signoff`, its sign-off tool (`signoff help`): `signoff run signoff/sprigclk.toml`
runs every bench at the three corners and holds each figure to the locked limits in
`signoff/sprigclk.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means every failure is on the pending list, `signoff/pending`, where each open row, cell and fault
stands with its reason; CI (`.ci/run`) prints that list and runs `signoff run` on each configuration in
signoff/. On a clean clone of fee99a6 CI took 33.0 minutes wall and 203.6 CPU-minutes and ended `SIGNOFF
OPEN` with exit 0 (`/usr/bin/time` over `.ci/run`, empty HOME), with every figure as at f9e7aba. That is
over the 30-minute aim; 734eb76 took 31.3 minutes and 192.1 CPU-minutes, and clean clones of 794d9df,
before the bandwidth repair, f9e7aba, fce7f44 and faec6cd took 38.5, 37.8, 39.6 and 39.3 minutes and
232.3, 232.6, 236.3 and 250.9 CPU-minutes on the same host, over the 210 CPU-minute budget and close to the 40-minute limit, so the budget is open in
`signoff/pending` (doc/failures.md, "CI time").

| bench (fee99a6) | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (the transistor run at tt alone) | 14.1 min | 16.3 min | 18.8 min |
| model | 19.5 min | 23.5 min | 20.0 min |
| dco_tune | 16.2 min | 17.0 min | 18.4 min |
| div_timing | 11.2 min | 13.0 min | 14.1 min |
| stress (and at ff, 125 C, vddh 2.625 V) | 2.9 min | 2.9 min | 3.6 min (3.1 min) |
| power | 11.7 min | | |
| dtc | 15 s | 14 s | 12 s |
| logic, bandwidth_ends (no corner) | 1.1 min, 2.1 min | | |

The bench times are each run folder's first to last file, with every bench sharing the host. The loop
bench at tt runs its open-loop trim, placement and alignment beside the fine table and the settling
run, and then its transistor run (13.6 cycles of the whole top) beside the settling run
(doc/failures.md, "CI time"). dco_fine is not a sign-off bench (no row reads it yet) and takes 7.5 to
9.5 minutes a corner through `make r11`.

## Layout of the repository

- `circuits/`: one block a file (hand-written SPICE with the reasons for sizes), and the analog top
  `sprigclk_analog.sp`, which only wires them. Ports, levels, timing and the gear rule: `doc/blocks.md`.
- `rtl/`: the logic, one module a file. `tests/rtl/`: its self-checking Icarus benches.
- `benches/`: ngspice decks, the loop bench `loop.py`, bench fixtures (`dco_rig.sp`, `lane_load.sp`,
  `lane_rc.sp`, `divck_load.sp`) and the stand-ins of `benches/behav/` for the loop bench's settling run
  (the DCO's fitted at the corner, the divider's driven by it, the buffers' fixed).
- `model/`: the C++ loop model around the Verilated logic (`make model`, `make model-bench`), its
  parameters, figures and tests in `doc/model.md`; `tests/model/` holds its tests (`make test-model`).
  `model/logicbench.cpp` is the logic's own bench on the model, run with the reset test by
  `benches/logic.sh` (bench `logic`, `make logic`, described in `doc/benches.md`).
- `meas/`: the loop bench's edge, phase-error, cycle-count and sign measurements and its stand-in fits
  (fine table, offset from the top, code step), tested in `tests/test_meas.py` and `tests/test_cycles.py`,
  and the stress bench's reading of every HBT's Vce (`meas/stress.py`, tested in `tests/test_stress.py`).
- `doc/`: `design_review.rst` (every review finding with its severity, fix, run and status),
  `failures.md` (each design failure with cause and fix), `blocks.md` (the block contract), `benches.md`
  (bench methods).
