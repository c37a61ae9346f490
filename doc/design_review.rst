Design review
=============

Each fault found in the reviews of the plan and of the first closed loop is listed here with its
failing case, its severity, the fix or the reason for none, the test or run that covers it, and its
status. Severity is high where a binding row or lock would fail, medium where a budget or margin
breaks, and low for a fault of a test or a document. A run is named by its command, and every figure
says whether it comes from the schematic, the model or an extracted layout. Runs are at typical unless
a corner is named.

Plan (R1 to R12)
----------------

.. list-table::
   :header-rows: 1
   :widths: 20 7 23 22 28

   * - finding
     - severity
     - fix
     - test or run
     - status
   * - R1 ck8 is not f/8 at words 28 to 30 (three pulses a divider period)
     - high
     - The band search counts only at p = 0 (N = 16, ck8 exactly f/8), and loss of lock is judged from the phase, never from ck8 counts.
     - ``make r1`` (``signoff sim benches/review.toml div_r1 --corner tt``), ck8 pulses per div_out period at p = 0, 12, 13, 14
     - Done at typical (schematic): 2, 3, 3, 3 ck8 pulses for N = 16.0, 28, 29, 30. ck8 is not f/8 in the loop, and nothing in the design takes it as such (the logic is clocked by the reference). The other corners wait for the corner work.
   * - R2 counter and acquisition too coarse for a 10 us cold start (a word midway between band centres)
     - high
     - Bands overlapping by at least 50%, a frequency counter with the synchroniser's +-1 count, gears x32, x8 and x1 shifted on a settled test with a time-out. The search itself was reworked for M2 and Q1 (below).
     - ``make r2``: tests/rtl/tb_freq_count.sv, tests/rtl/tb_sprig_core.sv, and the logic bench's cold starts (``logicbench REVIEW_PARAMS --only cold``); bench model's coldstart_us (``make model-fit``)
     - Counter done (RTL): at 459.5 and 460.5 counts a 128-cycle window, every count is a neighbour and equals the edges in its window, and at +-1.5 counts the decision is right at every phase. Cold start in tb_sprig_core's own event model (commit 35ca16c): 4 words from 28.0 to 30.0 at 8 phases lock in 4.15 to 5.35 us, 24 words from 29.08 to 30.0 in 3.90 to 5.39 us. In the model on the schematic's parameters, 136 starts a corner: row M2.
   * - R3 the jitter sets the bandwidth, about 1.5 MHz with the DCO at -82 dBc/Hz
     - high
     - A background loop-gain calibration scales beta and ki to hold f_u at 2.0 MHz (2.03 MHz since the fine bank's step spread, doc/failures.md), and the DCO is budgeted at -92 dBc/Hz at 1 MHz.
     - Model sweep of L(1 MHz) with and without the loop-gain calibration
     - Calibration built (rtl/loop_gain_cal.sv, tb_loop_gain_cal: the loop's K_bb x beta_eff within 0.96 to 1.05 of its target at 2 and 6 ps of detector noise). ``make model-r3`` on the nominal parameters: at -100 dBc/Hz 3.55 MHz with the calibration and 11.2 MHz without; at -85 dBc/Hz the first logic did not hold lock. The DCO's estimate is -87.4 dBc/Hz at tt, -85.1 at ss_hot and -88.7 at ff_cold (schematic, ``make noise``), above the -92 budget. In CI's sign-off (bench model at every corner, clean clone of d7d3890, the model on the schematic's parameters with the calibration on) bandwidth is 2.70, 3.53 and 2.64 MHz at tt, ss_hot and ff_cold (the word farthest from 3 MHz) and jitter 4.44, 5.63 and 4.35 ps (an estimate from .noise and the ring's ISF): both rows met with the DCO 5 to 7 dB above its budget.
   * - R4 tuning span lost at ss_hot (bands off) and ff_cold (bands on)
     - high
     - A span of at least 2.15 to 3.9 GHz at typical on 6 coarse bits, with the divider and counter good to 5.1 GHz and 640 MHz at ff_cold.
     - ``make r4`` (``signoff sim benches/review.toml dco_tune --corner tt``), and CI's ``signoff run signoff/sprigclk.toml`` at every corner
     - Done (schematic, the lanes as their linear fit lane_rc): at tt the 64 bands overlap from 2.120 GHz (band 0, fine 0) to 4.075 GHz (band 63, fine 2047), least overlap 0.60 of the fine range, 2.875 GHz in band 34. At ss_hot 1.655 to 3.125 GHz, overlap 0.54. At ff_cold 2.659 to 5.225 GHz, overlap 0.63.
   * - R5 the detector's CML latch cannot take 1.2 V CMOS inputs (every corner)
     - high
     - Two identical CMOS-to-CML input converters inside bbpd.sp, whose delays track so the offset cancels.
     - ``make r5`` (``signoff sim benches/review.toml bbpd_r5 --corner tt``), also with CORNER=ss_hot and ff_cold, dtc_out swept -20 to +20 ps in 1 ps steps
     - Done at three corners (schematic), with the lead-window flags of L3 in both paths. One sign change over the sweep at every corner, at -1.52 ps at tt, -4.60 ps at ss_hot and +1.49 ps at ff_cold (within 5 ps, no wrong step beyond 5 ps, no unheld step). bb is valid 557, 782 and 438 ps after the reference edge. The detector takes 1.89 mW at tt (1.58 at ss_hot, 2.26 at ff_cold). 21 to 22 minutes a corner.
   * - R6 a DTC INL of 3 LSB breaks the spur row (28 + 2^-10 and 28 + 1/64)
     - high
     - INL at most 1.5 ps after a gain-offset fit over the codes used, each binary bit built of identical unit cells, and the bench prints the table the model uses.
     - ``make r6`` (``signoff sim benches/review.toml dtc --corner tt``, benches/dtc_fit.py), code-to-delay table and INL
     - Table done at typical (schematic): LSB 1.882 ps, INL 0.081 ps and DNL 0.050 ps after a gain-offset fit, range 479.75 ps. The ``dtc`` bench is also a sign-off bench (row dtc_range at every corner). Each bit is built of identical unit cells. The spur it leaves waits for the model (pending ``spur``).
   * - R7 LMS hidden by a converged preset, starved near integer words and integrating at integer words
     - high
     - G starts from one reset value as in silicon and is tested from +-30%, and the LMS is frozen when the fractional word is 0.
     - ``make r7`` (the model's spur runs from G's reset value and +-30% on REVIEW_PARAMS); bench model at ss_hot and ff_cold (``make model-fit CORNER=...``)
     - G has one reset value (rtl/dtc_ctrl.sv); the LMS is frozen at integer words except for its own edge pairs. tb_dtc_loop: G converges from +-30% at 28 + 2^-10 and 28.75 and holds at 28.0 under drift. Model from G's reset value and +-30% at the six spur words: every run locks and settles, worst -52.2 dBc at the nominal parameters, -53.4 and -53.0 dBc on the schematic tt and ff_cold files. CI's sign-off (bench model at every corner, clean clone of d7d3890): -52.6, -46.9 and -51.8 dBc at tt, ss_hot and ff_cold, the worst of the six words from G's reset value and +-30% (row spur met).
   * - R8 four buffers outside the power budget (46.5 mW analog at typical)
     - high
     - The divider buffer and three biased replicas at 0.75 mW each (41.5 mW in all), and the lane loads on their own supply.
     - Power bench with all 12 buffers, lane loads apart
     - In part: the divider buffer and its three replicas are built (circuits/divbuf.sp, 0.25 mA tails on vddh, about 0.7 mW each) and the lane loads sit on their own supply in every bench. The power bench that sums the blocks is not built (pending ``power``).
   * - R9 loss of lock blind below half a band (28.85 written while locked at 28.75)
     - high
     - Loss of lock judged from the phase, with a return to acquisition, a hop of one band at a rail and word writes through the sequencer.
     - ``make r9`` (the logic bench's relock check on REVIEW_PARAMS: 28.85 written while locked at 28.75, four divider phases)
     - Done in the logic at tt and ff_cold; open at ss_hot. Bench model (``make model-fit``, clean clones of d40479e, the model on the schematic's parameters): lock falls 0.07 us after the write and returns within 4.79 us at eight divider phases at tt and ff_cold, and within 13.36 us at ss_hot, where two of eight phases return after 13.1 and 13.4 us; CI's sign-off (bench model, clean clone of d7d3890) gives the same, and the relock row stays pending. ``make r9`` on tests/cases/model_tt.json (bench model at tt, d40479e): returns after 2.77 to 3.36 us at four phases; CI's bench logic holds it within 1 and 10 us.
   * - R10 status fields tear across the clock crossing (fine 511 to 512 reads as 1023 or 0)
     - medium
     - The status is read as one snapshot through the held-data handshake.
     - Logic bench reads status across a 511 to 512 step
     - Done: apb_regs takes every status field as one snapshot through the held-data handshake. tb_apb_regs reads status at 50, 100 and 137 MHz pclk with skewed status bits and never tears (a per-bit synchroniser tears in the same bench), and the logic bench reads STATUS 600 times across fine 511 to 512 at moved pclk phases with no torn read.
   * - R11 a 50 kHz fine step needs 2 to 4 aF, below the kit's smallest devices
     - high
     - An attenuating fine bank, with its fixed load, power and step linearity inside the DCO's budget.
     - ``make r11`` (``signoff sim benches/review.toml dco_fine --corner tt``), also with CORNER=ss_hot and ff_cold
     - Done (schematic, the lanes as lane_rc): the fine bank attenuates through sixteen identical MIM-coupled nodes of PMOS gate units (circuits/dco.sp). The largest fine step near 2.875 GHz is 44.4 kHz at tt (band 34, the carry 1919 to 1920 measured directly, mean step 36.1 kHz, fine range 73.9 MHz), 43.3 kHz at ss_hot (band 57) and 42.8 kHz at ff_cold (band 8), inside the plan's 50 kHz budget. Row fine_step is met in CI's sign-off (bench model at every corner, clean clone of d7d3890): 0.293, 0.325 and 0.318 at tt, ss_hot and ff_cold. At ss_hot bench model's fitted table takes 57.1 kHz as its largest step, the carry it reads into line 1 against 27.4 and 33.1 kHz at lines 8 and 15, so that figure is pessimistic (doc/failures.md, "Loop model").
   * - R12 the transistor loop may pass 30 minutes a corner (a preset error over 200 kHz)
     - medium
     - Presets from the corner's own benches, the acquisition gear on in the run, and the two-run form ready.
     - The loop bench prints span_cycles, and CI's time is read at each landing
     - The whole transistor loop passed 30 minutes (86 min for 86 cycles in the first landing), so the loop bench runs the two-run form (L11). Its time at each corner and CI's time are in the README.

Second review of the plan (S1 to S4)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 7 23 22 28

   * - finding
     - severity
     - fix
     - test or run
     - status
   * - S1 the loss-of-lock run of 16 fires on noise about once a millisecond
     - high
     - Loss of lock needs a run of 96 equal signs or a sum of e of 256 or more in magnitude over a 1024-cycle block, thresholds set for one false alarm a second.
     - ``make s1``: ``benches/lol_rate.c`` (10^9 cycles of the linearised locked loop, 3 ps detector noise, the DCO's walk at -92 dBc/Hz) and the logic bench's false alarms (2 x 10^6 locked cycles at two words with noise); ``make test`` (tb_sprig_core, 30000 locked cycles with the same noise)
     - Done (RTL): a run of 160 equal signs or a sum of e of 256 or more over 1024 cycles, derived in doc/blocks.md (one false alarm a second needs a run of 66 with white FM alone and about 150 with the model's flicker noise, where 96 fired every 5 ms). The logic bench sees no false loss in 2 x 10^6 noisy locked cycles at 28.0 and at 28.75.
   * - S2 sign-sign LMS gets no gradient near integer words
     - high
     - The LMS correlates e with the residue high-passed by the loop's phase-error response, and holds G at integer words.
     - ``make s2`` (tests/rtl/tb_dtc_loop.sv, a behavioural bang-bang loop with 3 ps detector noise); the model's spur runs from G +-30% (``make r7``)
     - Done (RTL): dtc_ctrl correlates e with the residue high-passed by the loop's response. In tb_dtc_loop G settles within 1% from -30% and +30% in 48128 and 47111 cycles at 28 + 2^-10 and in about 1500 at 28.75. The model's spur runs from G +-30% all settle (row R7).
   * - S3 the gain-calibration dither clips at DTC code 0 at integer words
     - high
     - Every DTC code carries the offset D_OFF = 4 (rtl/dtc_ctrl.sv), so a +-1 LSB dither has room at r = 0.
     - ``make s3``: tests/rtl/tb_sprig_core.sv held at FCW 29.0 (the code stays at D_OFF = 4 in all 300 cycles), and the model's bandwidth at six words, integer and fractional, on REVIEW_PARAMS
     - Fixed for the code: every DTC code carries D_OFF = 4, so a +-1 LSB dither has room at r = 0. At integer words G is learnt while locked from edge pairs at N - 1 and N + 1, so the calibration does not lean on G's reset value: the model gives 2.82 to 3.14 MHz at 28.0, 29.0 and 30.0 at the nominal parameters, and 2.70 to 3.31 and 2.71 to 3.16 MHz over six words on the schematic tt and ff_cold files. The edge pairs use N = 27 and 31 at the ends of the range, which no divider bench has run yet.
   * - S4 a cold start from an unlucky divider phase exceeds 10 us
     - high
     - div_rst holds the divider and is released on the clk edge that starts acquisition, so the first divided edge comes a fixed time after a known reference edge.
     - ``make s4``: tb_sprig_core, cold start at eight divider and ck8 phases for 28.0, 28.75, 29 + 63/64 and 30.0, and ``signoff sim benches/review.toml div_timing --corner tt``, four releases of the divider's reset a quarter input period apart
     - Done in the logic and the divider. The cold starts of tb_sprig_core's event model at eight phases lock in 4.15 to 5.35 us (row R2, the same run). At typical (schematic) rst holds every cell with div_out and ck8 low, the releasing edge comes 1.02 to 1.28 ns after rst falls, and the first div_out rising edge comes 10.80 input cycles after it at all four phases (9 cycles and the divider's 1.80-cycle delay). The two periods after it last 16 + p (reset_errors 0, 20 min). With the reset held low, ``make r1`` still gives 2, 3, 3, 3 ck8 pulses for N = 16.0, 28, 29, 30, and the divider takes 6.32 mW of its 7 mW (10 min). coldstart_us over starting phases comes from bench model (row M2).

First closed loop and revised plan (L1 to L14, P1 to P5)
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 7 23 22 28

   * - finding
     - severity
     - fix
     - test or run
     - status
   * - L1 the gear's settled test measures the loop's delay (26.8 ps over the last 40 cycles at tt)
     - high
     - The settled test takes e over a short window (since P2 its mean over whole limit cycles), with a time-out of 96 cycles a gear.
     - ``make l1`` (tests/rtl/tb_sprig_core.sv, also in ``make test``), closed loop at the loop bench's gains (36.2 kHz step, beta 3.75 LSB), the DCO taking its code 0.01, 1 and 2 ns late, presets 0 and +-15 MHz (+-2 MHz before Q1), FCW 28.75 and 29 + 63/64
     - Done (RTL, bench model): the mean of e over whole limit cycles decides each shift. From presets of +-2 MHz all 18 cases reached x1 by shifts, none by time-out. From presets of 0 and +-15 MHz (commit 35ca16c) all 18 reach x1, the six at 0 MHz by shifts and the twelve at +-15 MHz through the x32 and x8 time-outs, and stay within 15 ps from cycle 109 at the latest, 2.9 ps at most over their last 40 cycles. The settling run of the loop bench at tt shifts at cycles 40 and 90 (README).
   * - L2 the DCO's top-end margin rests on unrouted ring nodes (2.733 GHz at ss_hot with 20 fF more a node)
     - high
     - 25 fF of route estimate inside each ring node; the fine bank's attenuation nodes without their MIM to vss; 1.27 mA tails into 379 ohm; 2.4 fF band units (DCO 12.8 mW at tt).
     - ``signoff sim signoff/sprigclk.toml dco_tune --corner C`` at each corner (schematic)
     - Done with M7: with 25 fF of route estimate inside each ring node the bands span 2.140 to 4.149 GHz at tt, 1.746 to 3.395 GHz at ss_hot and 2.608 to 4.892 GHz at ff_cold, overlap at least 0.558 (CI on a clean clone of 39b25dd, bench dco_tune (schematic)); the DCO takes 12.80, 10.70 and 14.99 mW.
   * - L3 the detector's lead window is the divider's duty (a slipping loop reads lag 55 to 73% of the time)
     - high
     - The master samples an edge flag set by dtc_out's rising edge and cleared from ref_ck's falling edge, so the window is half a reference period.
     - ``make l3`` (``signoff sim benches/review.toml bbpd_lead --corner tt``), dtc_out (high 3 ns) slipping 100 ps a cycle against the reference, 100 steps across a whole reference period
     - Done at typical (schematic, circuits/bbpd.sp): 50% leads, the lead window from 0.04 to 4.94 ns before the reference edge against a ref_ck high time of 5.00 ns, two sign changes and no wrong step (14 min). At ss_hot (``make l3 CORNER=ss_hot``) 51%, window -0.05 to 4.95 ns, ref_ck high 5.00 ns, no wrong step (14 min). The steps are 100 ps, 1% of the period, so 51% is one step. The model's cold start and relock from +-1% wait for the model.
   * - L4 HBTs past their Vce limit at vddh 2.625 V and 125 C
     - medium
     - Collector resistors where Vce passed 1.6 V: divider vref (21 k) and follower sinks (7.5 k), a cascode over the swallow gate's p-side device, divbuf's tail (1.3 k), phbuf's tail (306 ohm), the DCO's three bias followers (5 k, 12 k, 40 k), the detector's follower sinks and clock-buffer tail (0.3 V each) and its cascode bases raised.
     - ``make stress`` (``signoff sim benches/review.toml stress --corner ff_cold --at temp=125 --at vddh=2.625``); rows ``hbt_stress`` and ``bias_base_current`` in ``signoff run``
     - Done: at ff_cold with 125 C and vddh 2.625 V the largest Vce is 1.563 V in the detector, with the DCO at 1.37 V, the divider 1.50, divbuf 1.45, phbuf 1.49 and the bias 1.06 (CI on a clean clone of aa2f519, bench stress, schematic). The detector's resistors had first left its noise decks in bench model and the settling run without a settled result at ss_hot; both causes are mended (doc/failures.md).
   * - L5 the DCO moves with the logic's supply (up to 30 MHz/V)
     - medium
     - The fine drivers run on a rail filtered from vdd at 8 MHz; the band switches' gate level comes from a follower on the DCO's filtered mirror line, free of both supplies.
     - dco_tune prints vdd pushing at fine 0, 1024 and 2047 of the 2.875 GHz band, ``signoff sim signoff/sprigclk.toml dco_tune --corner C`` at each corner (schematic)
     - Done: vdd pushing at fine 0, 1024 and 2047 reads -2.4, 0 and 2.2 MHz/V at tt, -8.6, -2.4 and 3.4 at ss_hot, 0.8, 1.4 and 2.0 at ff_cold (CI on a clean clone of 39b25dd, bench dco_tune (schematic)). On the filtered rail alone it read -36 to -49 MHz/V, which came from the band switches' gates (doc/failures.md).
   * - L6 lock_error_ps passes when the divided clock dies (2.0 ps read)
     - low
     - The count of active pairs is checked against the span, an unpaired edge fails and the header must match.
     - ``make test`` (tests/test_meas.py), feedback edges that stop at cycle 70 of 90, a doubled feedback edge, a garbled or reordered header
     - Done: the phase errors are taken over a given count of reference edges, each paired with exactly one feedback edge, every feedback edge in the span is paired and the table's header is checked. All three cases fail as they must.
   * - L7 loop gains from a constant (f_u about 2.7 MHz at tt)
     - medium
     - Gains come from the corner's measured fine step in every bench and in the model, then from the loop-gain calibration.
     - The loop bench prints fine_step_khz, beta_lsb and ki_lsb
     - Done in the loop bench: beta for a 136 kHz proportional kick from the corner's mean fine step over 511 codes of its fitted table, ki = beta / 64. The model sets beta from the parameter file's fine step, and the loop-gain calibration scales both; its bandwidth is in row R3.
   * - L8 stand-ins not fitted at the corner (a 27 kHz step, linear bands, an instant response)
     - low
     - The stand-ins are fitted in the same command to the corner's DCO tuning near the preset, its settling after a code change and the divider's delay.
     - The loop bench's fit runs: band search, fine table, code-step settling, the whole top's open-loop run
     - Done: the DCO stand-in takes the corner's fine table (six codes over 511 around the preset's nearest carry, on the ring with every load it has in the top), moved onto the whole top's frequency, and its settling time and phase jump after a code change (M10). The divider stand-in follows it and is placed on the whole top's divided edges before the transistor run. Agreement with the transistors: agreement_pct 10.19% at tt (met), 14.9% at ff_cold and 90.4% at ss_hot with the measured offset removed, where the model's step start acts on a decision from before its placed edge (pending ``model_agreement``, doc/benches.md).
   * - L9 DTC INL fitted over fewer codes than the loop uses (0 to 185 against 4 to 194 at tt)
     - low
     - The fit covers every code the loop uses, with one spare at each end.
     - DTC fit over D_OFF - 1 to D_OFF + T_dco(2.8 GHz)/LSB + 1
     - Done in bench model: the DTC table covers codes 0 to 255 and dtc_inl_ps is fitted over D_OFF - 1 to D_OFF + T_dco(2.8 GHz)/LSB + 1, 0.169 ps over codes 3 to 195 at tt, 0.171 ps (3 to 163) at ss_hot and 0.218 ps (3 to 208) at ff_cold (schematic, ``make model-fit``, runs fit2_tt, fit2_ss_hot and fit2_ff_cold; the same in CI's sign-off on a clean clone of d7d3890).
   * - L10 the project tests signoff's own fault check
     - low
     - The planted bug is judged by its [[fault]] entry alone.
     - None
     - Done: tests/rtl/test_planted.sh removed, and the [[fault]] entry dtc_code_slip judges the planted bug.
   * - L11 CI time (87 minutes for one corner of the loop)
     - medium
     - The loop bench runs in the two-run form.
     - The loop bench in the two-run form, CI's time read at each landing
     - Done: the bench's time at tt and CI's time are in the README.
   * - L12 band cells' hold devices leak when hot (42 kohm a device at ff and 125 C)
     - medium
     - Hold devices 0.15/1 um, so their subthreshold leakage stays far above the unit's 24 kohm of MIM reactance at ff and 125 C.
     - dco_tune and dco_fine at tt (``signoff sim benches/review.toml dco_fine --corner tt``)
     - Done: 1 um hold devices (0.26 um before); the drift after a band change, fine_drift_khz in dco_fine, reads -255 kHz over 16 ns at tt, within the landed ring's 171 to 300 kHz of fine_table_drift_khz.
   * - L13 benches that flatter (phbuf driven harder than the ring drives it, the divider never clocked above 2.875 GHz)
     - low
     - phbuf is driven from a ring stage, and a divider run at the top band at ff_cold is kept as a row.
     - phbuf from a ring stage, the divider at the top band at ff_cold as a row
     - Done: phbuf's bench drives the buffer from the DCO's stage 1 with every other load of the ring: 46.55 ps edges and 22.56 ps delay at a 0.354 V input, against 44.99 and 20.81 ps from the 0.4 V fixture (``signoff sim benches/review.toml phbuf --corner tt`` at commits aa2f519 and 6a056fc, schematic). The divider at the top band at ff_cold is row-kept through div_r1 in the crossings (doc/crossings.md), and div_timing is a sign-off bench with rows ``div_timing`` and ``div_reset`` at every corner (0 and 0 at tt, commit d0b26ed).
   * - L14 small untruths in the pending list
     - low
     - Each reason is made true.
     - None
     - Each reason of signoff/pending rewritten with this landing.
   * - P1 the 8x gear could not leave before its time-out (a 1 MHz preset error)
     - medium
     - Larger ki/beta in the acquisition gears, and time-outs from the integral's settling time.
     - The closed-loop cases of L1
     - Done (RTL, bench model): ki/beta is 1/8 in x32 and x8, the time-out 96 cycles a gear, and presets of +-2 MHz leave x8 by its test in every case. After a search the presets can be 12.5 MHz off (Q1): x32 then runs its proportional path at x64 and each gear times out after 80 cycles, so acquisition takes at most 2.41 us in the model.
   * - P2 a sliding sum shifts on an unbalanced limit cycle (11 cycles, 7 leads and 4 lags)
     - high
     - The mean of e over whole limit cycles decides, and the next gear is entered unsaturated.
     - ``make test`` (tb_sprig_core), limit cycles of 11 with 7 leads and 4 lags, and with 4 and 7
     - Done: neither gear shifts before its time-out (cycles 97 and 193). A balanced cycle of 8 shifts at cycles 20 and 40.
   * - P3 sign_errors measured the stand-in's fit (the ring 100 ppm off)
     - low
     - Each period change is judged against the code change that caused it.
     - The loop bench's transistor run
     - Done: each decision is judged against the code change it made, and each code change of 4 LSB or more against the ring's frequency change across it (tests/test_cycles.py). The transistor run counts 0 periods off their modulus and 0 corrections of the wrong sign at tt, ss_hot and ff_cold, with steps of 17.1, 17.9 and 21.3 ps (``signoff sim signoff/sprigclk.toml loop --corner C`` at commits 55405eb and 01dc086, schematic).
   * - P4 agreement on a 1x step cannot tell a good model from a bad one (half the kick agrees within 15%)
     - low
     - The ten cycles run in x8 and are scored on the per-cycle phase after the frequency offset is removed.
     - model_agreement in x8 with a planted 2x kick error
     - The ten transistor cycles run in x8 at every corner, and the loop bench runs ``sprigmodel --step`` from their state on its own parameter file, with the measured frequency offset removed in the model's table. agreement_pct 10.19% at tt and 48.05% with the planted half kick (``make agreement-planted``, tests/faults/model_half_kick.patch), both at commit 55405eb (schematic). At ss_hot the transistor loop corrects the step faster than the model from the first cycle (90.4% with the offset removed), so ``model_agreement`` stays pending; ff_cold reads 14.9% (doc/benches.md).
   * - P5 the lead-window stage in one detector path only (16 to 32 ps, moving 20% over the corners)
     - medium
     - A matched copy of the stage in the reference path.
     - Detector sweep (R5) at three corners
     - Fixed for nominal devices (schematic): the reference path carries the same edge flag as dtc_out (circuits/bbpd.sp), and the offset stays within 5 ps at every corner without mismatch, -1.52 ps at tt, -4.60 at ss_hot and +1.49 at ff_cold (``make r5``, R5 above). No mismatch run of the detector has been made, so the offset's spread over devices is not known and ss_hot's -4.60 ps leaves 0.4 ps to the 5 ps budget. Before the flags the same bench gave -0.50, -2.6 and +2.5 ps. The trim capacitor on converter D was not re-centred for the flags, and its 6.1 ps spread now sits 1.5 ps low.

Logic and model (M1 to M16, Q1 to Q5)
-------------------------------------

Figures in this table are from the model on the schematic's parameter files of bench model at tt,
ss_hot and ff_cold (CI's sign-off on a clean clone of a9e0dc4), ``build/model/sprigmodel FILE --seed 1``
at commit 84797bd, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 20 7 23 22 28

   * - finding
     - severity
     - fix
     - test or run
     - status
   * - M1 the relock figure times a register write
     - high
     - relock_us is timed from lol_seen's rise after a disturbance that only the detector sees: a DCO step of 1.5 band steps and a half-period reference jump. A slip check in lock (two 255-cycle ck8 counts at least 2 off with one sign) catches the step, which the run and sum tests never see, and its count sets the fine code, a hop of one or two bands, or a search. The write case stays as relock_write_us.
     - Bench model at every corner: 48 relocks a corner (eight divider phases, 28 + 2^-10, 28.75 and 29 + 63/64, both disturbances); tests/rtl/tb_sprig_core.sv (rails in tracking, a half-period jump); tests/model/test_loop.cpp
     - Done (model): relock_us 4.21, 5.45 and 4.01 us after lol_seen; 9.37, 10.73 and 9.29 us after the disturbance (the slip check needs two windows, 5.28 us); the write case 4.20, 4.22 and 3.14 us.
   * - M2 the start-up budget does not add up, and cold start is judged near one word
     - high
     - The band is predicted from one 32-cycle count at band 32 (the DCO period is close to linear in the band code), verified by a 64-cycle count and moved once if the word lies nearer another band; fine preset from the last count; x32 runs its proportional path at x64 after a search, with 80-cycle time-outs.
     - Bench model: 17 words from 28.0 to 30.0 at eight divider phases (136 starts a corner); tests/rtl/tb_sprig_core.sv, four words at eight phases and 24 words
     - Search 2.09 us at most at every corner. coldstart_us 6.97, 10.79 and 7.13 us (medians 4.64, 5.80 and 5.45 us). Met at tt and ff_cold against the row's 10 us and the 8 us budget. At ss_hot one start of 136 (28.125, phase 4/8) takes 10.79 us and the next slowest 8.31 us: the loop slews for about 250 cycles in tracking on the ring's frequency noise, so the 1 us lock test waits (pending ``coldstart``, doc/failures.md).
   * - M3 bandwidth and margin from the linearised loop alone
     - medium
     - The event-driven loop reads \|H(f)\| from a reference phase tone of half sigma_t at 0.5 to 2 f_u, 2^19 cycles a tone. The linearised loop it is held to is the clocked one (the filter's register and pole as the logic has them, the code's change half a period after the edge), at the detector's gain, the calibration's gain and the tuning's step measured while the tones run.
     - Bench model at every corner; tests/model/test_model.cpp (tone reading, -3 dB interpolation, the clocked loop's closed forms)
     - Done (model): bandwidth_mhz 2.23, 2.36 and 2.39 MHz against 2.31, 2.44 and 2.65 MHz linear (each the word farthest from 3 MHz), 10.2, 9.3 and 10.1% apart at worst over the words, so phase_margin_deg is taken: 67.7, 67.7 and 68.5 degrees. The continuous-time loop at sqrt(2/pi)/sigma_t and the band's mean step differed by 25, 23 and 33% (doc/failures.md).
   * - M4 model tests that cannot catch a factor of 2
     - low
     - Bounds at about 1.5 times a recorded figure, closed forms within 5%, the DCO term at two frequencies, cases of the search and the relock that fail with the decision or sign swapped.
     - ``make test`` (tests/model, tests/rtl/tb_sprig_core.sv, tests/rtl/tb_dtc_ctrl.sv)
     - Done: the locked loop at 28.0 and 28.25 under 3.5 ps (2.33 ps recorded at both); the DCO term at 10 kHz and 40 MHz. The search's move sign swapped fails 60 checks and its keep-or-move decision 8; the hop direction swapped fails the rail cases; the LMS wrap update with its sign swapped, doubled or halved fails tb_dtc_ctrl (each tried once on a copy).
   * - M5 hop distance and fine codes per word are constants
     - medium
     - Register TUNE (0x20) holds both; the model's set-up writes them from the corner's band spacing and mean step at the word.
     - Bench model's drift run at every corner (20 MHz/ms each way until a hop); tests/rtl/tb_apb_regs.sv
     - Done: the drift reaches a rail and hops one band each way at every corner, lock back within 2.94 to 3.21 us, no loss of lock without a hop.
   * - M6 fine_step_ratio reads the band the set-up predicts
     - low
     - The largest step of the band the loop locked in.
     - Bench model
     - Done: 0.297, 0.329 and 0.328.
   * - M7 the DCO's top end holds only without wiring inside the ring
     - high
     - Route estimates inside the ring, less fixed load, lower load resistance.
     - ``signoff sim signoff/sprigclk.toml dco_tune --corner C`` at each corner (schematic)
     - Done: as L2; range_high 3.395 GHz at ss_hot (7.8% over 3.15), range_low 2.608 GHz at ff_cold (2% under 2.66), tuning ratio 1.94 at tt (CI on a clean clone of 39b25dd, bench dco_tune (schematic)). The divider meets at most band 32 at ff_cold (3.45 to 3.53 GHz, the search's first count) or two bands past the word after a hop, and divides at 5.2 and 5.5 GHz there (M11).
   * - M8 an HBT in avalanche at every corner
     - high
     - A series drop in the divider's vref collector, collector resistors on the follower sinks, a row of the largest Vce.
     - Bench stress at tt, ss_hot, ff_cold and at ff_cold with 125 C and vddh 2.625 V
     - Done: the divider's vref device read 2.30 V with -1.99 uA of base current at that crossing; now no bias device's base current is reversed at tt, ss_hot, ff_cold or ff_cold with 125 C and vddh 2.625 V (smallest 0.012, 0.034, 0.004 and 0.016 uA, row ``bias_base_current``, CI on a clean clone of aa2f519, bench stress, schematic). The stress deck now starts at ff_cold: the ring reaches the buffers through switches closed at 2.5 ns.
   * - M9 the DCO's noise is 8 dB above its bound
     - high
     - The noise breakdown by source (bench noise, 32 bias points, every element apart), then the largest first: tails 20% stronger into 379 ohm loads, 0.43 V of tail degeneration, the tail mirror line filtered at 160 kHz behind a follower, that follower's 1/f noise cut (Nx=4, rppd emitter, 50 k and 20 pF).
     - Bench model's noise part at every corner
     - Open after four recorded attempts (doc/failures.md), pending through ``sdf_growth_pi``: L(1 MHz) -90.07, -88.60 and -91.33 dBc/Hz at tt, ss_hot and ff_cold against -91.5, -90 and -92 (doc/noise.md, the netlist of commit 22a4904, schematic, an estimate; 16 and 32 bias points within 0.05 dB), from -84.45, -81.84 and -87.06 for the landed ring. The bias line, largest at -87.5 dBc/Hz at tt, is now -105.6 behind a 160 kHz filter and a follower; the pairs lead at -92.8, the loads follow at -95.5. The DCO takes 12.80 mW at tt.
   * - M10 the settling run's stand-ins are not the top's
     - medium
     - The stand-in placed on the top, its phase jump carried, div_out's duty (8 + p mod 8)/N.
     - The loop bench at three corners (``signoff sim signoff/sprigclk.toml loop --corner C`` at commit 3a85ee3, schematic)
     - Done: the DCO's fits run on the ring with the divider itself on its buffer, and the fitted table then sits 0.69, 16.96 and -12.17 codes from the whole top at tt, ss_hot and ff_cold (standin_offset_codes). At ss_hot the rest is the detector's pull on the shared bias, and at ff_cold the whole top's shorter time steps (doc/failures.md), so the settling run's table is moved onto the whole top's measured frequency at every corner (standin_shift_mhz -0.025, -0.638 and +0.412). The fitted phase jump is carried (-22.6, +6.85 and -14.7 fs a code), div_out is high (8 + p mod 8)/N of the period, and the buffers are described as fixed stand-ins. lock_error_ps 9.29, 9.43 and 2.18 ps; the transistor run at tt counts 0 and 0 with a 15.5 ps step. The phase jump first entered both stand-ins through a B-source ddt, which at ss_hot stepped the divider's phase by -146 ps at one code change and left the settling run unsettled (CI on a clean clone of f1448f4); it now enters as a capacitor's current, kept exactly (tests/test_standins.py). lock_error_ps 5.35, 9.36 and 5.41 ps at tt, ss_hot and ff_cold (CI on a clean clone of aa2f519, bench loop, settling run).
   * - M11 divider cases that normal lock produces were never simulated
     - medium
     - div_timing with N = 27 and 31 and the p transitions at three corners; div_r1 at the top band at ff_cold.
     - ``signoff sim benches/review.toml div_timing --corner C``; div_r1 with ``--at fck=5.2e9`` and ``--at fck=5.5e9`` at ff_cold
     - Done: div_timing at tt, ss_hot and ff_cold steps p through a ring of 19 moduli, 10 periods of 27, 6 of 31 and 18 changes of p2 (every p2 transition at both write delays) a corner, every period 16 + p, largest edge deviation 0.39, 1.78 and 0.29 ps; the reset release at ss_hot gives its first div_out edge 11.45 cycles after the releasing edge at all four releases; div_r1 at ff_cold divides 16, 28, 29 and 30 with 2, 3, 3, 3 ck8 pulses at 5.2 and 5.5 GHz. The search's first count runs band 32 at 3.45 to 3.53 GHz at ff_cold, the highest the divider meets in use.
   * - M12 documents that disagree
     - low
     - Each made true.
     - None
     - Done: R2 and S4 quote the same tb_sprig_core run; dtc_out's high time is 3.9 to 5.0 ns at N = 28 to 30 in circuits/bbpd.sp and benches/bbpd_r5.sp; P5 says that no mismatch run has been made.
   * - M13 ten binding rows have no sign-off run
     - high
     - Bench model in ``signoff run`` at tt, ss_hot and ff_cold; a sign-off bench measures only what its rows read.
     - CI's ``signoff run``
     - Done: every model row prints at the three corners, met or on the pending list with its figure (README).
   * - M14 the DTC gain starts 20% off and takes half a millisecond to converge
     - medium
     - G's reset is the typical corner's codes per DCO period at 28.75 (2957, 16 T_dco over the 1.882 ps LSB), scaled by the old over the new word on a write; a fast LMS gear takes the first eight residue wraps in lock, each update removing about half the error, and within 2^-8 of an integer word a probe gear learns G from single flipped edges behind each carry.
     - Bench model's calibration runs at the six spur words; tests/rtl/tb_dtc_ctrl.sv, tests/rtl/tb_dtc_loop.sv, tests/model/test_loop.cpp
     - Done (model): cal_settle_us 0.15, 9.35 and 8.2 us (budget 100 us); the detector's rms time error over the first 100 us after lock at 28 + 2^-10 6.02, 8.57 and 4.76 ps.
   * - M15 a hand-written JSON reader in the model
     - low
     - nlohmann-json (Debian's nlohmann-json3-dev) reads the parameter files.
     - tests/model/run.sh and tests/model/test_model.cpp (missing, cut, not JSON, misspelt or repeated key, text, null, NaN, a short table)
     - Done. The FFT stays the model's own.
   * - M16 the DCO's tuning deck finds no operating point at ss and -40 C
     - medium
     - The rig starts as the bias bench does.
     - dco_tune at ss_hot with temp = -40
     - Done: with the new ring the deck found its operating point at ss and -40 C: 1.857 to 4.021 GHz, overlap 0.529, vdd pushing -6.8 and -1.8 MHz/V at fine 0 and 1024 (``signoff sim signoff/sprigclk.toml dco_tune --corner ss_hot --at temp=-40``, schematic). The deck now falls back to ramped supplies (optran) if gmin and source stepping fail.
   * - Q1 every window of a binary search needs the fine precision
     - high
     - As M2: one count predicts the band, 64-cycle counts verify it; the gear rules start from presets within +-15 MHz.
     - As M2; tb_sprig_core's closed-loop gear cases from presets of 0 and +-15 MHz at two words and three code delays
     - Done: 18 closed-loop cases reach x1 and stay within 2.9 ps over their last 40 cycles; the worst preset error of the model's starts is 11.4, 11.8 and 11.8 MHz.
   * - Q2 a half-period reference jump cannot be slewed out within the fine range
     - medium
     - After a loss of lock the divider is reset and released by a reference edge before acquisition; a rail hops a band only in tracking.
     - tb_sprig_core (divider reset after the jump, a rail passed in x32 without a hop); bench model's jumps
     - Done: after a half-period jump lock returns 2.2 to 5.2 us after lol_seen in the model at every corner, always in the same band.
   * - Q3 a fast LMS gear timed by the loop's gears ends before a slow word wraps
     - medium
     - As M14: the gear is counted in wraps and the reset scaled with 1/FCW.
     - As M14
     - Done: as M14.
   * - Q4 the DCO budget of M9 does not hold sdf_growth_pi at ff_cold
     - high
     - The budget of -91.5, -90 and -92 dBc/Hz, and the model printing a / b.
     - Bench model's noise part
     - Open: the model prints a / b as ``sdf_dco_over_sign`` (1 kHz to f_ref/2): 1.24 at tt and 1.08 at ff_cold in CI on a clean clone of 39b25dd (model on bench model's parameters), against the 0.71 that ``sdf_growth_pi`` needs; the quieter ring lowered sigma_t and with it the sign noise, and its 1/f^3 region (corners 18 to 32 kHz) carries most of the DCO's share.
   * - Q5 230 CPU-minutes in 30 minutes needs 96% core use
     - medium
     - CI within 210 CPU-minutes, aimed at 30 minutes wall and never over 40.
     - CI on a clean clone (README)
     - Open: CI on a clean clone of fee99a6 took 33.0 minutes wall and 203.6 CPU-minutes, 734eb76's 31.3 and 192.1 and faec6cd's, with the same benches, 39.3 and 250.9, SIGNOFF OPEN with exit 0 (README; pending ``ci_budget``). At 73ed431, before bench stress, div_timing's 19 moduli and bench bandwidth_ends, it took 17.2 minutes and 104 CPU-minutes.
   * - B1 the bandwidth follows the fine step (1.77 to 5.26 MHz)
     - high
     - Linear fine code; the step measured at each start scales the calibration's target.
     - bench bandwidth_ends
     - Done: 2.29 to 3.02 MHz at five corners' segment ends (model).
   * - B2 the register map leaves out TUNE; the cold start names no start condition
     - low
     - TUNE's row and reset; run 6 us after the supplies are up.
     - tb_core_reset (TUNE's reset, 0x24 with pslverr); bench bias at ss_hot
     - Done (documents).
   * - B3 the cold-start figure also needs TUNE written for the DCO at hand
     - low
     - The start condition, the README's model row and pending bringup name it.
     - none (documents)
     - Done (documents); no project bench starts at ff_cold with TUNE at reset.
