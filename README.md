# sprigclk

sprigclk is an eight-phase 2.8 to 3.0 GHz receive clock for a quad-lane serial receiver on IHP SG13G2:
a fractional-N bang-bang digital PLL from a 100 MHz reference. A four-stage HBT CML ring DCO with 6-bit
MIM bands and an 11-bit attenuated fine bank gives eight phases 45 degrees apart through CML buffers;
a CML/TSPC 2/3-chain divider swings between 28 and 30 under a first-order accumulator; a DTC cancels
the fractional phase before a CML bang-bang detector; the loop filter (proportional-integral with one
extra pole), the accumulator and the DTC code are synthesisable SystemVerilog, co-simulated with the
transistors in ngspice. Its technique: the DCO fine step is chosen by quantisation theory, at or below
the locked loop's rms frequency deviation.

```
 ref_in (100 MHz, 50 ohm) -> [refbuf] -> ref_ck ----------------------+------> clk_log = not ref_ck
                                                                      |
            +--> [dtc] -- dtc_out --> [bbpd: 2 CMOS-to-CML inputs, CML latch, latch, CML-to-CMOS] -- bb
            |     ^ d[7:0]                                                             |
         div_out  |                                         +--------------------------v---------+
            |     +-----------------------------------------| logic (rtl/, 1.2 V): loop_filter,  |
         [div] <- p[3:0] (N = 16 + p) ----------------------| frac_acc, dtc_ctrl, fine_decode    |
  3 x CML 2/3 + TSPC 2/3, ck8 ----------------------------->| (sprig_core)                        |
            ^                                               +--------------+---------------------+
         [divbuf] on stage 0, biased replicas on stages 1-3                |  cb[5:0], ft[14:0], fb[6:0]
            |                                                              v
         [dco] 4-stage HBT CML ring, 6-bit MIM bands, 11-bit attenuated fine bank
            |
   8 phases -> [phbuf] x8 -> lanes' CML samplers
 [bias] HBT bandgap -> VBG/R currents (swing tracks the resistor corner) to every CML block
```

## Results

Each figure names its run and says where it comes from. Nothing here is extracted from a layout: no
block is drawn yet. The transistor loop is noiseless (ngspice's devices are silent in transient), so its
phase error is the loop's own bang-bang limit cycle and fractional residue, not random jitter.

| figure | value | limit | from | run |
|---|---|---|---|---|
| closed loop on transistors at typical: peak phase error, last 40 reference cycles (`lock_typical`) | 26.8 ps: **not met** (locks; within 10 ps from cycle 72 of 89, pending) | 15 ps | schematic, RTL co-simulated | `signoff run signoff/sprigclk.toml` (CI of this landing), bench loop at tt, the same bench as `make loop` |
| simulated span of that run (review R12) | 86 active reference cycles (0.89 us); the bench took 86 min, CI 87 min | | schematic | `signoff run signoff/sprigclk.toml` (CI of this landing), bench loop at tt, the same bench as `make loop` |
| DCO band and fine code for 2.875 GHz at typical | band 34, fine 1084 on the ring deck; the whole top ran at 2.8702 GHz there, trimmed to fine 1218 | | schematic | `signoff run signoff/sprigclk.toml` (CI of this landing), bench loop at tt, the same bench as `make loop` |
| DTC LSB and range at typical, code 0 to 255 (`dtc_range`) | 1.882 ps, 479.75 ps (range 448.78 ps at ff_cold, 579.68 ps at ss_hot: met) | range >= 400 ps | schematic | `make r6`; corners: CI's `signoff run` |
| DTC INL after a gain-offset fit (review R6) | 0.081 ps | | schematic | `make r6` |
| detector: sign changes over -20 to +20 ps, zero (review R5) | 1, at -0.50 ps | | schematic | `make r5` |
| divider: ck8 pulses per div_out period at p = 0, 12, 13, 14 (review R1) | 2, 3, 3, 3 (N = 16, 28, 29, 30) | | schematic | `make r1` |
| DCO tuning span and band overlap (`range_low`, `range_high`, `band_overlap`, review R4) | tt 2.120 to 4.079 GHz, overlap 0.60; ss_hot 1.655 to 3.127 GHz, 0.53; ff_cold 2.659 to 5.238 GHz, 0.63: met | <= 2.8 and >= 3.0 GHz, >= 0.30 | schematic | `make r4` (tt); CI's `signoff run` (all corners) |
| DCO largest fine step near 2.875 GHz (review R11) | 43.1 kHz (mean 36.2 kHz, fine range 74.0 MHz in band 34) | | schematic | `make r11` |
| loop with every analog block behavioural: peak phase error, last 40 cycles | 5.59 ps (settled from cycle 32) | | behavioural stand-ins (benches/behav), RTL co-simulated | `make behav-loop` (exits non-zero: the loop bench prints no model agreement yet) |

Not met yet or not built (the model, the sequencer, the LMS, the corners' loop runs, the power and
phase-spacing benches, the layout): `signoff/pending`, with each reason. The review of the plan and
its status: `docs/review.md`. Design failures met on the way, with cause and fix: `docs/failures.md`.

![lock transient at typical](docs/img/lock_tt.png)

The lock transient at typical (schematic, noiseless): the sign-off run of this landing, drawn by
`make lock-plot LOOP_RUN=build/signoff/sprigclk/spec/loop/tt` (scripts/plot_lock.py). The first four
points fall while the logic is in reset; the shaded window is the one `lock_error_ps` judges.

## Set-up and the two commands

On a fresh machine of this kind (ngspice 45 with d_cosim, Icarus Verilog 13, Verilator, Yosys, the IHP
SG13G2 kit under $PDK_ROOT and `signoff` on PATH):

    sh scripts/setup.sh && make loop     # main job: the whole loop on transistors at typical
    sh scripts/setup.sh && make test     # the project's own tests

`make loop` runs `signoff sim signoff/sprigclk.toml loop --corner tt` (about 85 minutes, one ngspice
thread). It prints the loop's figures and judges `lock_typical`, then exits
non-zero while the row `model_agreement`, which reads the same bench, has no model to compare
(pending). `make lock-plot` draws its lock transient.
`make test` runs the measurement code's tests, the DTC fit's tests, every RTL bench, lint and synthesis,
and the planted-bug test.

## Sign-off

The project needs `signoff`, its sign-off tool (`signoff help`): `signoff run signoff/sprigclk.toml`
runs every bench at the three corners and holds each figure to the locked limits in
`signoff/sprigclk.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means every failure is on the pending list, `signoff/pending`, where each open row, cell and fault
stands with its reason; CI (`.ci/run`) prints that list and runs `signoff run` on each configuration in
signoff/. CI takes about 90 minutes, over its 30-minute aim: the whole transistor loop at typical
alone takes about 85 (review R12 in docs/review.md).

## Layout of the repository

- `circuits/`: one block a file (hand-written SPICE with the reasons for sizes), and the analog top
  `sprigclk_analog.sp`, which only wires them. Ports, levels and timing: `docs/blocks.md`.
- `rtl/`: the logic, one module a file. `tests/rtl/`: its self-checking Icarus benches.
- `benches/`: ngspice decks, the loop bench `loop.py`, bench fixtures (`lane_load.sp`, `lane_rc.sp`,
  `divck_load.sp`) and the behavioural stand-ins of `benches/behav/`, which closed the loop first.
- `meas/`: the loop bench's edge and phase-error measurement, tested in `tests/test_meas.py`.
- `docs/`: `review.md` (every review finding, its run and status), `failures.md` (each design failure
  with cause and fix), `blocks.md` (the block contract).
