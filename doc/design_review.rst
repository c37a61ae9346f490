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
     - Final windows of 128 cycles, bands overlapping by at least 50%, a nearest-of-three end and gears x32, x8 and x1 shifted on a settled test with a time-out.
     - ``make r2``: tests/rtl/tb_freq_count.sv, tests/rtl/tb_sprig_core.sv, and the logic bench's cold starts (``logicbench REVIEW_PARAMS --only cold``); bench model's coldstart_us (``make model-fit``)
     - Counter done (RTL): at 459.5 and 460.5 counts a 128-cycle window, every count is a neighbour and equals the edges in its window, and at +-1.5 counts the decision is right at every phase. Cold start in tb_sprig_core's own event model: 3 words at 8 phases lock in 7.05 to 7.39 us, 24 words across bands 31 to 34 in 6.81 to 8.75 us. In the C++ model (64 starts, 8 divider phases at 8 words across one band step): 6.85 to 8.44 us at the nominal parameters; in bench model (``make model-fit``, clean clones of d40479e, the model on the schematic's parameters with the divider's measured release) all 64 lock at each corner, worst 10.3, 10.9 and 11.9 us at tt, ss_hot and ff_cold (medians 7.3, 8.7 and 9.2 us): the slow starts take one more nearest-of-three window and 2 to 3 us of tracking before the lock test passes. ``make r2`` on tests/cases/model_tt.json: 7.1 to 9.5 us at three words and four phases. CI's sign-off (bench model at every corner, clean clone of d7d3890) gives the same figures, so the worst start misses 10 us at every corner (pending ``coldstart``).
   * - R3 the jitter sets the bandwidth, about 1.5 MHz with the DCO at -82 dBc/Hz
     - high
     - A background loop-gain calibration scales beta and ki to hold f_u at 2.0 MHz, and the DCO is budgeted at -92 dBc/Hz at 1 MHz.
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
     - ``make s4``: tb_sprig_core, cold start at eight divider and ck8 phases for 28.0, 28.75 and 29 + 63/64, and ``signoff sim benches/review.toml div_timing --corner tt``, four releases of the divider's reset a quarter input period apart
     - Done in the logic and the divider. The 24 cold starts of tb_sprig_core's event model lock in 7.68 to 8.60 us. At typical (schematic) rst holds every cell with div_out and ck8 low, the releasing edge comes 1.02 to 1.28 ns after rst falls, and the first div_out rising edge comes 10.80 input cycles after it at all four phases (9 cycles and the divider's 1.80-cycle delay). The two periods after it last 16 + p (reset_errors 0, 20 min). With the reset held low, ``make r1`` still gives 2, 3, 3, 3 ck8 pulses for N = 16.0, 28, 29, 30, and the divider takes 6.32 mW of its 7 mW (10 min). coldstart_us over starting phases comes from the model bench (pending ``coldstart``).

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
     - ``make l1`` (tests/rtl/tb_sprig_core.sv, also in ``make test``), closed loop at the loop bench's gains (36.2 kHz step, beta 3.75 LSB), the DCO taking its code 0.01, 1 and 2 ns late, presets 0 and +-2 MHz, FCW 28.75 and 29 + 63/64
     - Done (RTL, bench model): the mean of e over whole limit cycles decides each shift. All 18 cases reach x1 by shifts, none by time-out, and stay within 15 ps from cycle 57 at the latest, 2.9 ps at most over their last 40 cycles. The settling run of the loop bench at tt shifts at cycles 40 and 90 (README).
   * - L2 the DCO's top-end margin rests on unrouted ring nodes (2.733 GHz at ss_hot with 20 fF more a node)
     - high
     - Wire estimates of 20 to 30 fF a ring node, less fixed load a node and a lower load resistance at the same swing, within the DCO's 10 mW.
     - dco_tune at every corner with wire estimates inside the ring
     - Waits for the corners' work (plan step 3).
   * - L3 the detector's lead window is the divider's duty (a slipping loop reads lag 55 to 73% of the time)
     - high
     - The master samples an edge flag set by dtc_out's rising edge and cleared from ref_ck's falling edge, so the window is half a reference period.
     - ``make l3`` (``signoff sim benches/review.toml bbpd_lead --corner tt``), dtc_out (high 3 ns) slipping 100 ps a cycle against the reference, 100 steps across a whole reference period
     - Done at typical (schematic, circuits/bbpd.sp): 50% leads, the lead window from 0.04 to 4.94 ns before the reference edge against a ref_ck high time of 5.00 ns, two sign changes and no wrong step (14 min). At ss_hot (``make l3 CORNER=ss_hot``) 51%, window -0.05 to 4.95 ns, ref_ck high 5.00 ns, no wrong step (14 min). The steps are 100 ps, 1% of the period, so 51% is one step. The model's cold start and relock from +-1% wait for the model.
   * - L4 HBTs past their Vce limit at vddh 2.625 V and 125 C
     - medium
     - Collector resistors, as in phbuf, wherever Vce exceeds 1.6 V.
     - Crossing run printing the largest Vce a block
     - Waits for the corners' work (plan step 3).
   * - L5 the DCO moves with the logic's supply (up to 30 MHz/V)
     - medium
     - The fine drivers run on a filtered rail of their own.
     - dco_tune printing vdd pushing
     - Waits for the corners' work (plan step 3).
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
     - Done: the DCO stand-in takes the corner's fine table (eight codes around the four carries nearest the preset) and its settling time after a code change. The divider stand-in is placed on the whole top's divided edges and the DCO stand-in moved onto its frequency before the transistor run. Agreement with the transistors (agreement_pct) waits for the model.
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
     - Longer hold devices.
     - None
     - Waits for the corners' work (plan step 3).
   * - L13 benches that flatter (phbuf driven harder than the ring drives it, the divider never clocked above 2.875 GHz)
     - low
     - phbuf is driven from a ring stage, and a divider run at the top band at ff_cold is kept as a row.
     - phbuf from a ring stage, the divider at the top band at ff_cold as a row
     - Waits for the corners' work (plan step 3).
   * - L14 small untruths in the pending list
     - low
     - Each reason is made true.
     - None
     - Each reason of signoff/pending rewritten with this landing.
   * - P1 the 8x gear could not leave before its time-out (a 1 MHz preset error)
     - medium
     - Larger ki/beta in the acquisition gears, and time-outs from the integral's settling time.
     - The closed-loop cases of L1
     - Done (RTL, bench model): ki/beta is 1/8 in x32 and x8, the time-out 96 cycles a gear, and presets of +-2 MHz leave x8 by its test in every case.
   * - P2 a sliding sum shifts on an unbalanced limit cycle (11 cycles, 7 leads and 4 lags)
     - high
     - The mean of e over whole limit cycles decides, and the next gear is entered unsaturated.
     - ``make test`` (tb_sprig_core), limit cycles of 11 with 7 leads and 4 lags, and with 4 and 7
     - Done: neither gear shifts before its time-out (cycles 97 and 193). A balanced cycle of 8 shifts at cycles 20 and 40.
   * - P3 sign_errors measured the stand-in's fit (the ring 100 ppm off)
     - low
     - Each period change is judged against the code change that caused it.
     - The loop bench's transistor run
     - Done: each decision is judged against the code change it made, and each code change of 4 LSB or more against the ring's frequency change across it (tests/test_cycles.py).
   * - P4 agreement on a 1x step cannot tell a good model from a bad one (half the kick agrees within 15%)
     - low
     - The ten cycles run in x8 and are scored on the per-cycle phase after the frequency offset is removed.
     - model_agreement in x8 with a planted 2x kick error
     - The transistor run is in x8, and the model gives its own side (``sprigmodel --step``). The loop bench does not run it yet, so no agreement_pct is printed, and the planted 2x kick error is not built (pending ``model_agreement``).
   * - P5 the lead-window stage in one detector path only (16 to 32 ps, moving 20% over the corners)
     - medium
     - A matched copy of the stage in the reference path.
     - Detector sweep (R5) at three corners
     - Fixed for nominal devices (schematic): the reference path carries the same edge flag as dtc_out (circuits/bbpd.sp), and the offset stays within 5 ps at every corner without mismatch, -1.52 ps at tt, -4.60 at ss_hot and +1.49 at ff_cold (``make r5``, R5 above). No mismatch run of the detector has been made, so the offset's spread over devices is not known and ss_hot's -4.60 ps leaves 0.4 ps to the 5 ps budget. Before the flags the same bench gave -0.50, -2.6 and +2.5 ps. The trim capacitor on converter D was not re-centred for the flags, and its 6.1 ps spread now sits 1.5 ps low.
