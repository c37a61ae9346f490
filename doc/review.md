# Design review table

Every finding of the plan's design review (R1 to R12), of its second review (S1 to S4), of the review
of the first closed loop (L1 to L14) and of the revised plan (P1 to P5), the test or run that answers
it, and its status. A run is named by its command; every figure says whether it comes
from the schematic, the model or an extracted layout. Runs at typical unless named.

## First review (R1 to R12)

| finding | test or run | status |
|---|---|---|
| R1 ck8 is not f/8 while the loop runs | `make r1` (`signoff sim benches/review.toml div_r1 --corner tt`): ck8 pulses per div_out period at p = 0, 12, 13, 14 | done at typical (schematic): 2, 3, 3, 3 ck8 pulses for N = 16.0, 28, 29, 30: ck8 is not f/8 in the loop, and nothing in the design takes it as such (the logic is clocked by the reference). The other corners wait for the corner work |
| R2 counter and acquisition too coarse for 10 us | model cold start over words and counter phases; `make test` (tests/rtl/tb_freq_count.sv, tests/rtl/tb_sprig_core.sv) | counter done (RTL): at 459.5 and 460.5 counts a 128-cycle window, every count is a neighbour and equals the edges in its window; at +-1.5 counts the decision is right at every phase. Cold start in tb_sprig_core's own event model (not the C++ model): 3 words at 8 phases lock in 7.05 to 7.39 us, 24 words across bands 31 to 34 all lock within one band of the nearest in 6.81 to 8.75 us. The C++ model at the nominal parameters (logic at 3abc10c): all 64 starts lock in 6.85 to 8.44 us, median 7.35 (doc/model.md); with the schematic corner files of tt and ff_cold all 64 lock but the slowest take 11.1 and 12.0 us (2 and 15 over 10 us; open, doc/failures.md); pending `coldstart` |
| R3 bandwidth set by the jitter | model sweep of L(1 MHz) with and without the loop-gain calibration | waits for loop_gain_cal and the model (plan step 2); pending `bandwidth`, `jitter` |
| R4 tuning span through the kit's corners | `make r4` (`signoff sim benches/review.toml dco_tune --corner tt`); CI's `signoff run signoff/sprigclk.toml` at every corner | done (schematic, the lanes as their linear fit lane_rc): at tt the 64 bands overlap from 2.120 GHz (band 0, fine 0) to 4.075 GHz (band 63, fine 2047), least overlap 0.60 of the fine range, 2.875 GHz in band 34; ss_hot 1.655 to 3.125 GHz, overlap 0.54; ff_cold 2.659 to 5.225 GHz, overlap 0.63 |
| R5 detector latch and 1.2 V inputs | `make r5` (`signoff sim benches/review.toml bbpd_r5 --corner tt`): dtc_out swept -20 to +20 ps in 1 ps steps | done at typical (schematic): the detector takes 1.2 V CMOS inputs through two identical CMOS-to-CML converters; one sign change over the sweep, at -0.50 ps, no wrong or unheld step, bb valid 485 ps after the reference edge, 1.83 mW. Earlier runs of the same bench at ss_hot and ff_cold put the sign change at -2.6 and +2.5 ps (within the 5 ps contract); they are not re-run for this table |
| R6 DTC INL and the spur row | `make r6` (`signoff sim benches/review.toml dtc --corner tt`, benches/dtc_fit.py): code-to-delay table and INL | table done at typical (schematic): LSB 1.882 ps, INL 0.081 ps, DNL 0.050 ps after a gain-offset fit, range 479.75 ps; the `dtc` bench is also a sign-off bench (row dtc_range at every corner). Each bit is built of identical unit cells. The spur it leaves waits for the model (pending `spur`) |
| R7 LMS hidden, starved, integrating | model at ss_hot and ff_cold with G at +-30% | G has one reset value (rtl/dtc_ctrl.sv). Model (logic at 3abc10c) from G's reset value and +-30% at the six spur words: every run locks and settles, worst -52.2 dBc at the nominal parameters, -53.4 and -53.0 dBc with the schematic tt and ff_cold files; ss_hot waits for its file |
| R8 four buffers outside the power budget | power bench with all 12 buffers, lane loads apart | in part: the divider buffer and its three replicas are built (circuits/divbuf.sp, 0.25 mA tails on vddh, about 0.7 mW each) and the lane loads sit on their own supply in every bench; the power bench that sums the blocks is not built (pending `power`) |
| R9 loss of lock blind below half a band | model and logic bench: write 28.85 while locked | logic done (RTL, tb_sprig_core's event model): a write goes through the sequencer, lock falls on the edge it arrives, the loop relocks in 2.03 us without a search; a 10 MHz jump of the DCO is seen after 94 cycles. The model's run waits |
| R10 status fields tear across the clock crossing | logic bench reads status across a 511 to 512 step | waits for apb_regs (plan step 2) |
| R11 fine step below the kit's smallest devices | `make r11` (`signoff sim benches/review.toml dco_fine --corner tt`), and with CORNER=ss_hot, ff_cold | done (schematic, the lanes as lane_rc): the fine bank attenuates through sixteen identical MIM-coupled nodes of PMOS gate units (circuits/dco.sp); the largest fine step near 2.875 GHz is 44.4 kHz at tt (band 34, the carry 1919 to 1920 measured directly; mean step 36.1 kHz, fine range 73.9 MHz), 43.3 kHz at ss_hot (band 57) and 42.8 kHz at ff_cold (band 8), inside the plan's 50 kHz budget. Whether it is below the locked loop's rms frequency deviation (row fine_step) waits for the model |
| R12 transistor loop may pass 30 minutes a corner | the loop bench prints span_cycles; CI time read at each landing | the whole transistor loop passed 30 minutes (86 min for 86 cycles in the first landing), so the loop bench runs the two-run form (L11); its time at each corner and CI's time are in the README |

## Second review (S1 to S4)

| case | test or run | status |
|---|---|---|
| S1 loss-of-lock run of 16 fires on noise about once a millisecond | `benches/lol_rate.c` (10^9 cycles of the linearised locked loop with 3 ps detector noise and the DCO's walk at -92 dBc/Hz); `make test` (tb_sprig_core, 30000 locked cycles with the same noise) | done (RTL): a run of 160 equal signs or a sum of e of 256 or more in magnitude over 1024 cycles, derived in doc/blocks.md (one false alarm a second needs a run of 66 with white FM alone and about 150 with the model's flicker noise, where 96 fired every 5 ms; 256 clears a 20 MHz/ms drift); the logic bench sees no loss in 30000 noisy cycles (longest run 34) and a 10 MHz jump after 160 cycles |
| S2 sign-sign LMS gets no gradient near integer FCW | none yet: the LMS is frozen (G has one reset value and a register write) | not built yet: the rule (correlate e with the residue high-passed by the loop's phase-error response; model check from +-30% at 28 + 2^-10) is in doc/blocks.md; pending `lms` |
| S3 gain-calibration dither clips at DTC code 0 at integer FCW | `make test` (tests/rtl/tb_sprig_core.sv, held at FCW 29.0: the code stays at D_OFF = 4 in all 300 cycles) | fixed for the code: every DTC code carries the offset D_OFF = 4 (rtl/dtc_ctrl.sv), so a +-1 LSB dither has room at r = 0. The bandwidth over integer and fractional words waits for the calibration and the model; pending `loop_gain_cal`. At integer words G is learnt while locked from edge pairs at N - 1 and N + 1 (logic at 3abc10c): model at the nominal parameters 2.82 to 3.14 MHz at 28.0, 29.0 and 30.0 (2.77 to 3.14 over the six words); at the schematic tt and ff_cold files 2.70 to 3.31 and 2.71 to 3.16 MHz |
| S4 cold start from an unlucky divider phase exceeds 10 us | `make test` (tb_sprig_core): cold start at eight divider and ck8 phases for 28.0, 28.75 and 29 + 63/64 | done in the logic: div_rst is released on the clk edge that starts acquisition; the 24 cold starts lock in 7.68 to 8.60 us in the bench's event model. coldstart_us and relock_us over phases wait for the model; the divider's reset input waits; pending `div_reset`, `coldstart` |

## Review of the first closed loop (L1 to L14) and of the revised plan (P1 to P5)

| finding | test or run | status |
|---|---|---|
| L1 the gear's settled rule measures the loop's delay | `make test` (tests/rtl/tb_sprig_core.sv): closed loop at the loop bench's gains (36.2 kHz step, beta 3.75 LSB), the DCO taking its code 0.01, 1 and 2 ns late, presets 0 and +-2 MHz, FCW 28.75 and 29 + 63/64 | done (RTL, bench model): the mean of e over whole limit cycles decides each shift; all 18 cases reach x1 by shifts, none by time-out, and stay within 15 ps from cycle 57 at the latest, 2.9 ps at most over their last 40 cycles. The settling run of the loop bench at tt shifts at cycles 40 and 90 (README) |
| L2 the DCO's top-end margin rests on unrouted ring nodes | dco_tune at every corner with wire estimates inside the ring | waits for the corners' work (plan step 3) |
| L3 the detector's lead window is the divider's duty | detector sweep across a whole reference period | waits for the detector's lead-window stage (plan step 2) |
| L4 HBTs past their Vce limit at vddh 2.625 V and 125 C | crossing run printing the largest Vce a block | waits for the corners' work (plan step 3) |
| L5 the DCO moves with the logic's supply | dco_tune printing vdd pushing | waits for the corners' work (plan step 3) |
| L6 lock_error_ps passes when the divided clock dies | `make test` (tests/test_meas.py): feedback edges that stop at cycle 70 of 90, a doubled feedback edge, a garbled or reordered header | done: the phase errors are taken over a given count of reference edges, each paired with exactly one feedback edge, every feedback edge in the span paired, and the table's header checked; all three cases fail as they must |
| L7 loop gains from a constant | the loop bench prints fine_step_khz, beta_lsb and ki_lsb | done in the loop bench: beta for a 136 kHz proportional kick (f_u 2.0 MHz at a 3 ps rms time error) from the corner's mean fine step over 511 codes of its fitted table, ki = beta / 64. The model's bandwidth row waits for the model |
| L8 stand-ins not fitted at the corner | the loop bench's fit runs: band search, fine table, code-step settling, the whole top's open-loop run | done: the DCO stand-in takes the corner's fine table (eight codes around the four carries nearest the preset) and its settling time after a code change; the divider stand-in is placed on the whole top's divided edges and the DCO stand-in moved onto its frequency before the transistor run. Agreement with the transistors (agreement_pct) waits for the model |
| L9 DTC INL fitted over fewer codes than used | DTC fit over D_OFF - 1 to D_OFF + T_dco(2.8 GHz)/LSB + 1 | waits for the model's block fits (plan step 2) |
| L10 the project tests signoff's own fault check | | done: tests/rtl/test_planted.sh removed; the [[fault]] entry dtc_code_slip judges the planted bug |
| L11 CI time | the loop bench in the two-run form; CI's time read at each landing | done: the bench's time at tt and CI's time are in the README |
| L12 band cells' hold devices leak when hot | | waits for the corners' work (plan step 3) |
| L13 benches that flatter | phbuf from a ring stage; the divider at the top band at ff_cold as a row | waits for the corners' work (plan step 3) |
| L14 small untruths in the pending list | | each reason of signoff/pending rewritten with this landing |
| P1 the 8x gear could not leave before its time-out | the closed-loop cases of L1 | done (RTL, bench model): ki/beta is 1/8 in x32 and x8, the time-out 96 cycles a gear; presets of +-2 MHz leave x8 by its test in every case |
| P2 a sliding sum shifts on an unbalanced limit cycle | `make test` (tb_sprig_core): limit cycles of 11 with 7 leads and 4 lags, and 4 and 7 | done: neither gear shifts before its time-out (cycles 97 and 193); a balanced cycle of 8 shifts at cycles 20 and 40 |
| P3 sign_errors measured the stand-in's fit | the loop bench's transistor run | done: each decision is judged against the code change it made and each code change of 4 LSB or more against the ring's frequency change across it (tests/test_cycles.py) |
| P4 agreement on a 1x step could not tell a good model from a bad one | model_agreement in x8 with a planted 2x kick error | the transistor run is in x8; the model and its agreement wait for plan step 2 |
| P5 the lead-window stage in one path only | detector sweep at three corners | waits for the detector's lead-window stage (plan step 2) |
