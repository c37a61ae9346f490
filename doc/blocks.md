# sprigclk blocks: ports, levels and timing

The contract between the analog blocks, the logic and the benches. Each block is one hand-written
`.subckt` in `circuits/`, with the reason for each size beside the device. The top
`circuits/sprigclk_analog.sp` only wires leaves. Budgets are design targets of the plan of record; the
specification's limits are in `signoff/sprigclk.limits.toml`.

## Supplies and devices

| net | value | corners |
|---|---|---|
| `vddh` | 2.5 V, HBT and CML | tt 2.5, ss_hot 2.375, ff_cold 2.625 (decks use `{vddh}`) |
| `vdd` | 1.2 V, CMOS | tt 1.2, ss_hot 1.14, ff_cold 1.26 (decks use `{vdd}`) |
| `vss` | 0 V | |

- HBT: `npn13G2` (Nx 1 to 10; use `m` for more). Resistors: `rppd` (every CML load and every bias
  resistor that sets a current, so that swing = I x R tracks the resistor corner). Capacitors:
  `cap_cmim`. MOS: `sg13_lv_nmos`/`sg13_lv_pmos` (1.2 V) and `sg13_hv_nmos`/`sg13_hv_pmos`
  (thick oxide, 2.5 V nodes).
- No LV device sees more than 1.32 V across any two terminals. A 2.5 V node meets an LV device only
  through a MIM capacitor or a thick-oxide device.
- Every MOS instance gives its junction areas and perimeters (`as ad ps pd`): one finger of width W has
  as = ad = W x 0.34u and ps = pd = 2 (W + 0.34u); shared inner diffusions are W x 0.38u.
- No ideal source, switch, delay or amplifier in or between blocks. Wire loads are estimates
  (0.2 fF per um of route), written beside the nets in the top netlist only.
- Every code input enters its block through a CMOS gate of the block's own (an inverter or buffer on
  `vdd`), so the co-simulated logic never drives a switch directly.

## Bias currents

`bias` sources each reference current from `vddh` into the block's `ib` pin. In the block, `ib` meets a
diode-connected `npn13G2` with an `rppd` emitter degeneration to `vss`, so the pin sits about one Vbe
(0.75 to 1.0 V) above `vss`; the block mirrors it to its tails. Each current is VBG/R with R an `rppd`,
so CML swings track the resistor corner.

| pin | current | block |
|---|---|---|
| `ib_dco` | 100 uA | dco |
| `ib_div` | 50 uA | div |
| `ib_pd` | 50 uA | bbpd |
| `ib_divbuf0..3` | 25 uA each | divbuf x4 |
| `ib_buf0..7` | 25 uA each | phbuf x8 |

Bias output compliance: the current holds within 2% for pin voltages from 0.6 to 1.4 V.

## Subcircuits (port order is binding)

```
.subckt bias   ib_dco ib_div ib_pd ib_divbuf0 ib_divbuf1 ib_divbuf2 ib_divbuf3
+              ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6 ib_buf7 vddh vdd vss
.subckt dco    o0p o0n o1p o1n o2p o2n o3p o3n cb5 cb4 cb3 cb2 cb1 cb0
+              ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0
+              fb6 fb5 fb4 fb3 fb2 fb1 fb0 ib vddh vdd vss
.subckt divbuf outp outn inp inn ib vddh vss
.subckt phbuf  outp outn inp inn ib vddh vss
.subckt div    div_out ck8 ckp ckn p3 p2 p1 p0 rst ib vddh vdd vss
.subckt dtc    out in d7 d6 d5 d4 d3 d2 d1 d0 vdd vss
.subckt bbpd   bb ref_ck dtc_out ib vddh vdd vss
.subckt refbuf ref_ck ref_in vdd vss
```

Bench fixture (not IP, never in circuits/): `benches/lane_load.sp`,
`.subckt lane_load inp inn vddl vss`: four `npn13G2` differential pairs with 0.3 mA tails, each base
behind a 20 ohm, 20 fF wire pi, run from the bench's own supply `vddl`.

## Levels

- CMOS signals swing `vss` to `vdd`. Code lines from the logic (co-simulation bridges) have 80 ps edges.
- CML signals hang from `vddh`: high = `vddh`, low = `vddh` - swing, swing set by the block's I x R.

## DCO

- Four-stage differential HBT CML ring. Stage k drives `ok`; `o3` feeds `o0` crossed, so the eight
  phases in order are o0p, o1p, o2p, o3p, o0n, o1n, o2n, o3n, 45 degrees apart.
- Coarse: `cb[5:0]` binary MIM bands. Fine: 11-bit code `fine[10:0]`, upper four bits as 15
  thermometer lines `ft[14:0]` (each worth 128 LSB; `ft[i]` = 1 when fine[10:7] > i), lower seven bits
  binary on `fb[6:0]`.
- Both codes raise the frequency as they rise: code 0 (all lines low) is the lowest frequency of the
  band, all ones the highest. A line high takes its capacitance out.
- Each ring node is loaded by one `divbuf` input and two `phbuf` inputs (the phases k and k+4), the
  same on every node.

## Divider

- N = 16 + p, p = p[3:0]; in use p = 12, 13, 14 (N = 28, 29, 30); p = 0 for the band search (N = 16).
- `div_out` and `ck8` are CMOS (0 to `vdd`). `ck8` is the third 2/3 cell's output made CMOS:
  (2 + p3) pulses a divider period, f/8 only when p = 0.
- div_out is high for at least 1 ns of each period.
- Timing: the logic changes p 3 to 7 ns after a `div_out` rising edge. The new value sets the length of
  the period that starts at the next `div_out` rising edge; the period in progress keeps its length.
  (p is retimed inside on the divider's own clock.)
- Reset: `rst` (CMOS, from the logic's `div_rst`, through an inverter of the divider's own) holds every
  cell with F and M at 0 while it is high, so `div_out` and `ck8` are low. After `rst` falls, the reset
  inside is retimed on the divider's input clock and falls at one input rising edge, the releasing
  edge, which comes 1.0 to 1.3 ns after `rst` falls at typical. The first `div_out` rising edge comes
  9 input cycles plus the divider's own delay after the releasing edge (10.80 input cycles at typical,
  `benches/div_timing.sp`), whatever p, and the period that it starts lasts 16 + p as every period
  does.

## DTC

- Delays the rising edge of `in` (the divider's output) to `out` by d x LSB plus a fixed delay, d =
  d[7:0]. `out` is non-inverting.
- Range (code 0 to 255) at least 400 ps at ff_cold; LSB at most 3.5 ps at ss_hot; INL at most 1.5 ps
  after a gain-offset fit over the codes in use. Each binary bit is built from identical unit cells.
- The code changes 3 to 7 ns after a rising edge of `in`; it must be settled for the next one.

## Detector

- `bb` = 1 when the rising edge of `dtc_out` came before the rising edge of `ref_ck` (the divided clock
  leads: the DCO is too fast). `bb` is valid within 1 ns after the `ref_ck` rising edge and held until
  the next; the logic samples it 5 ns after that edge.
- Offset (the `dtc_out` lead at which bb is equally likely 0 or 1) within 5 ps.
- Lead window: a `dtc_out` rising edge reads lead (bb = 1) when it comes after the falling edge of `ref_ck`
  that precedes the sampling edge, and lag when it comes after the sampling edge, so the window is
  half a reference period whatever the duty of `div_out`. A loop slipping cycles reads leads and lags
  in equal shares.

## Reference receiver

- `ref_in` arrives from a 50 ohm source. `ref_ck` is CMOS and rises with `ref_in` (non-inverting).
- Bench source: a 100 MHz square wave, 0 to 0.8 V open-circuit, 100 ps 10-90% edges, behind 50 ohm.

## Logic timing

- `clk_log` = not `ref_ck`. On its rising edge (5 ns after the reference edge) the logic takes `bb`
  and updates `fine`, `p` and `d`, which then have at least 3 ns before use.
- Logic cycle j writes p_j and the residue r_j after the accumulation that gave p_j. p_j sets the divider
  period that ends at the edge two reference edges later. The DTC code d_(j+1) = offset + G r_j is
  written one logic cycle later, just before that edge: the DTC code lags the modulus by exactly one
  logic cycle.
- Loop sign: e = -1 when bb = 1 (DCO leads: lower the code), e = +1 when bb = 0.

## Acquisition gears

The filter multiplies beta by 32, 8 or 1 and ki by 256, 64 or 1 in the gears x32, x8 and x1 (tracking),
so ki/beta is 1/8 while acquiring and 1/64 in tracking. `gear_init` sets the gear at reset. A gear
above x1 steps down when the mean of e, taken over whole limit cycles, is at most g_next / (2 g): 1/8
from x32 and 1/16 from x8. The mean runs from the first sign change of a window to its fifth, or to
the window's 64th cycle when a fifth does not come (a window with one change never passes). The
integral turns at each sign change, so at a passed test it restarts from the mean of its values at
the window's sign changes, two highs and two lows, and the faster gear's ripple does not carry into
the next. A gear that has not passed after 96 cycles steps down anyway, keeps its integral and sets
`gear_timeout`, which holds until reset. The filter holds for two cycles after reset, so the first
decision it acts on is that of the third reference edge after the reset edge.

## Logic not built yet: rules it must keep

The start-up sequencer, the loss-of-lock detector, the LMS DTC-gain loop and the background loop-gain
calibration are not built yet (listed in `signoff/pending`). The second review of the plan found four
ways the plan's own rules would fail; the parts must be built to these rules, each with its check.

- **Loss of lock** (review S1). The run length of equal detector signs and the |sum e| threshold are
  derived from a stated false-alarm rate under the model's noise (the detector's 3 ps rms input
  noise and the DCO's wander), not chosen: a locked loop at typical must go at least one second of
  reference cycles between false alarms, which puts the run near 128 cycles, not 16 (a fair-coin run
  of 17 starts about once in 2^17 cycles, 1.3 ms). The logic bench checks the false-alarm rate on a
  locked model run with noise, and that a real loss (the word moved by 0.1 while locked) is still seen.
- **LMS gradient** (review S2). The DTC-gain LMS correlates e_k with the residue r_k high-passed by the
  loop's own phase-error response, not with sign(r_k - 1/2): near an integer word (FCW = 28 + 2^-10)
  the integral path returns to the same value within each half-ramp of r, the mean of e_k over each
  half is zero and sign(r - 1/2) gives G no gradient. The model checks that G converges from +-30% at
  ss_hot and ff_cold at FCW = 28 + 2^-10 and at 28.75.
- **Dither room at code 0** (review S3). Every DTC code carries the offset D_OFF = 4
  (`rtl/dtc_ctrl.sv`), so a +-1 LSB calibration dither has room on both sides at r = 0 and never clips
  or wraps; tests/rtl/tb_sprig_core.sv holds an integer word (29.0) and checks that the code stays at
  D_OFF in every cycle. The model prints the worst bandwidth over integer and fractional words (28.0,
  29.0, 30.0 among them).
- **Divider phase at cold start** (review S4). The divider gets a reset released by a reference edge on
  entering acquisition, so the divided edge starts a known time from the reference whatever the phase
  the band search left it in. The model prints coldstart_us and relock_us as the worst over starting
  phases spread across a reference period (at least eight), not from one favourable phase.
