# sprigclk blocks: ports, levels and timing

The contract between the analog blocks, the logic and the benches. Each block is one hand-written
`.subckt` in `circuits/`, with the reason for each size beside the device. The top
`circuits/sprigclk_analog.sp` only wires leaves. Budgets are design targets of the plan of record; the
specification's limits are in `signoff/sprigclk.limits.toml`.

The top is never a listed cell; decks include it after the leaves. Its wire loads (`Cw_*`) are route
estimates at 0.2 fF per um, written beside each net, and stand for routing until a layout exists. The
code lines (cb, ft, fb, p, d) and `div_rst` come from the logic, and bb, ref_ck and ck8 go to it. The
eight phases ph0 to ph7, 45 degrees apart and in order, go to the lanes' CML samplers.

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
- No HBT sees more than 1.6 V from collector to emitter at vddh 2.625 V and 125 C (BVceo of `npn13G2`
  is about 1.7 V), and the base current of a device that sets a bias line never reverses; bench
  `stress` checks both with every block running (doc/benches.md).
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
  same on every node, and carries a route estimate of 25 fF inside the block (band and fine cells,
  pair and load) besides the top's 10 fF.
- Tails: four 1.27 mA tails mirrored from `ib` (100 uA) with 0.43 V of emitter degeneration. The
  mirror line is filtered at 160 kHz (50 k, 20 pF) behind an emitter follower that carries the tails'
  base current, so the bias block's noise does not move the four tails together. About 5.1 mA from vddh
  in all (POWER_TT). The code drivers draw only switching current: the fine drivers from a rail
  filtered from vdd inside the block (940 ohm, 20 pF, 8 MHz), the band drivers from vg, 0.48 vddh
  filtered at 0.5 MHz, because an on band switch's capacitance follows its gate level.
- Band unit: a MIM (2.4 fF) from each node of a stage to a switch, so an on unit puts the two MIMs in
  series across the stage; bit j is 2^j units on every stage. Fine bank: sixteen alike attenuation
  nodes, each a 19 fF MIM off one ring node carrying 128 PMOS gate units; each thermometer line owns a
  node, the binary lines share the last. A thermometer step is therefore the binary node's span plus
  one unit, so no carry steps wider than an LSB.
- The binary node's step grows as its units go out, because the node's total capacitance falls: from
  about 0.8 of the segment's mean step at fine[6:0] = 0 to 1.2 near 127. Bench model's tables at five
  corners scatter by about 0.1 of a step about that shape. The logic's linear fine code takes it out
  (below).
- A symmetric ring can rest at its DC point, so a bench starts it with an `.ic` on one stage.

## Divider

- N = 16 + p, p = p[3:0]; in use p = 12, 13, 14 (N = 28, 29, 30), 11 and 15 (N = 27 and 31) in the
  integer words' edge pairs, and p = 0 for the band search (N = 16).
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

## Circuits

Each file in `circuits/` gives the reasons for its sizes beside the devices; the working of each block
is given here.

### Bias

A Brokaw pair on a PMOS mirror. q1 and q2 (eight times q1's area, emitter resistor r1) share the base
node vb, and m3 (a diode, on q2) and m4 (on q1) compare their collector currents at d. d drives q5,
whose collector pulls the diode md, and mp, a copy of md, feeds vb through r3. The loop settles where
the two collector currents are equal: I_c = dVbe / r1 (PTAT) and vb = Vbe(q1) + 2 I_c r2 = VBG, flat in
temperature. mp (four units) then carries VBG / r3 = 100 uA, md 25 uA, and each output, n copies of md on
the filtered gate line g, sources n x VBG / (4 r3) from vddh. The inverting stage q5 leaves the bandgap
as the only operating point besides zero: a high vb pulls d down and turns mp off. The start-up copies
q2's current (sd1) against a weak sink (sd2); while the core runs below 8 to 35% of its current, sn
stays low and su3 injects 28 to 63 uA into d. The block runs from vddh alone with thick-oxide devices
and HBTs; vdd is not used.

### Divider clock buffer and phase buffers

Four divbufs load the ring: the one on stage 0 drives the divider's clock pair, and biased replicas on
stages 1 to 3 give every ring node the same load. outp follows inp. Each draws 0.3 mA from vddh with
its ib (0.75 mW). One phbuf serves each phase: its input is a ring node pair (0.3 to 0.5 V a side), its
output four lane sampler pairs and their wire (about 110 fF a side), and it draws 0.7 mA with ib. Its
swing is the tail current times RL, about 26 ib x RL, so it holds over the resistor corner; the ratio
falls about 17% from -40 to 125 C because the tail runs at 6.5 times the reference's density.

### Divider

Four 2/3 cells form a modulus chain. Cell k is clocked by the output F of cell k-1 (cell 1 by ckp and
ckn), and its modulus output M goes back to cell k-1 as that cell's modulus input. On each rising edge
of its clock a cell sets F to not F and not (M and p_k), so it divides by 2, or by 3 once when M and
p_k are both high, and M to F and mod_in (mod_in of cell 4 is 1). The chain divides by 16 + 8 p3 + 4 p2
+ 2 p1 + p0.

Cells 1 to 3 are HBT CML on vddh, two flip-flops of two latches each and a swallow gate for M and p_k.
Cell 4 is TSPC on vdd, clocked by ck8, the third cell's F made CMOS. div_out is M of cell 4, high for one
ck8 period (8 to 15 input cycles), its rising edge one TSPC stage after a ck8 rising edge. Before that
edge every cell has divided by 2 for at least 14 input cycles (the swallows fall 8 to 15 cycles after
the previous edge), so the delay from the input does not depend on p. The mod_in of cell 3 is F of
cell 4 at level A, held in a CML latch that closes when F3 rises (the edge at which M takes F), so F4
has a whole ck8 period to arrive.

p enters through inverters on vdd and is held by latches that are transparent while F of cell 4 is
high, the ck8 period that ends at the div_out rising edge. They hold from that edge through every use of
p, 8 to 15 cycles after it, so the value on the p lines at a div_out rising edge sets the period that the
edge starts. p0 to p2 reach the CML cells as static levels from dividers of vddh, switched by
thick-oxide devices.

| level | high | low | drives |
|---|---|---|---|
| A | vddh | vddh - 0.35 V | latch data inputs, against vref = vddh - 0.175 V |
| B | level A less one Vbe (emitter followers), about 1.65 V | about 1.3 V | clock pairs, the swallow gates' lower pairs |
| C | 0.6 of level B, about 1.0 V | about 0.8 V | ck8's comparator |

The master latches take two single-ended level-A inputs against vref (an ECL NOR), which folds the
cells' gating into the latches without a third level of series gating. ib (50 uA) meets a
diode-connected `npn13G2` on 3 k of `rppd`; every tail is an Nx = 1 device with m units of the same
resistor in parallel, so it carries m x 50 uA. Loads are `rppd` 0.5 um wide, 140 ohm + 508 ohm/um x l.

In reset, cell 1 is cleared through a third input of its F master from rsa, a level-A reset retimed on
the input clock (rs1), and cells 2 and 3, whose clock stops in reset, through a device on each slave's
tail driven by rr (2.0 V in reset, 0.95 V running). Cells 2 and 3 are released first (rr settles in
about 0.3 ns), cell 1 about 1 ns later, so F1's first rising edge finds them running. Cell 4 is cleared
by pull-ups on its two TSPC outputs.

### DTC

On a rising edge of `in`, the node ns falls as an RC discharge through the resistor rdis into the node
charge Q0(V) + d x dQ(V), dQ being one unit cell's switched charge. The current through rdis depends on
the node voltage alone, so the time to any level of ns is linear in d, and the comparator on ns gives
the delayed edge. The resistor sets the slope, so the LSB moves only 1.3 times from ff_cold to ss_hot.
Bit k is 2^k identical unit cells. A unit is a pMOS whose source and drain sit on ns, its gate held at
vss (on: its channel charge from vdd down to the threshold is dQ) or at vdd (off) by the cell's own
inverter, the CMOS gate that takes the code line (0.75 um of gate a cell, 1.6 fF; 208 fF on d7). Only
the rising edge is linear; the falling edge only has to pass.

### Detector

dtc_out and ref_ck each set an edge flag, a NAND latch set by a short pulse at the pin's rising edge and
cleared by a pulse at ref_ck's falling edge, half a period from the sampling edge. The master latch
samples flag D, not the level of dtc_out, so it reads a lead exactly when dtc_out rose in the half period
before ref_ck, whatever the divider's duty (dtc_out is high 3.9 to 5.0 ns at N = 28 to 30). Flag R is
the same circuit on ref_ck, so the two set paths and the converters' input waveforms near lock match and
their delays cancel.

Converters R and D are the same circuit: an LV nMOS pair compares the flag with vref = vdd/2 and steers
current through `npn13G2` cascodes into `rppd` loads on vddh, 0.22 V down on the conducting side. The
pair has an `rppd` tail, so it works as a comparator whose crossing is where its input passes vdd/2. The
clock path has one stage that the data path lacks, the followers that shift the clock down to the
latches' lower pairs, and a copy of the master's track stage as its buffer. What is left (the followers
and the latch's aperture) is centred by a MIM on converter D's outputs, an RC delay that grows at
ss_hot as the clock's lag does. The master tracks converter D while ref_ck is low and holds from its
rising edge, the slave passes the master while ref_ck is high, and two follower stages and an nMOS
comparator on vdd make bb, which changes about 0.5 ns after a ref_ck rising edge.

ib (50 uA) meets a diode-connected `npn13G2` on 3 k of `rppd`, so the pin sits about 0.9 V above vss.
Every tail and sink mirrors it: m parallel units with the degeneration divided by m, and a smaller
current I takes R = (0.15 V + VT ln(50 uA / I)) / I.

### Reference receiver

ref_in is terminated in 50 ohm and AC-coupled through 1 pF into four inverters tapered to ref_ck. A
replica of the first inverter's unit, its input on its output, sits at that inverter's switching point,
and 5 kohm brings the point to the inverter's input, so the coupled swing (+-0.2 V) is centred on the
threshold at every corner and the duty stays at 50%. The droop decays towards the threshold, not a rail,
so 5 ns of RC is enough: by the tenth edge (100 ns) the delay is within 0.01 ps of its final value.
The power is the replica's crowbar current (about 15 uA) and the switching of 30 fF, 0.04 mW at tt.

## Logic timing

- `clk_log` = not `ref_ck`. On its rising edge (5 ns after the reference edge) the logic takes `bb`
  and updates `fine`, `p` and `d`, which then have at least 3 ns before use.
- Logic cycle j writes p_j and the residue r_j after the accumulation that gave p_j. p_j sets the divider
  period that ends at the edge two reference edges later. The DTC code d_(j+1) = offset + G r_j is
  written one logic cycle later, just before that edge: the DTC code lags the modulus by exactly one
  logic cycle.
- Loop sign: e = -1 when bb = 1 (DCO leads: lower the code), e = +1 when bb = 0.
- The accumulator (`frac_acc`) adds fcw[15:0] to the residue r (0.16) on each edge and writes
  p = floor(fcw) + carry - 16. A word outside 28.0 to 30.0 is clamped to the nearer end, so 30.0 gives
  N = 30 always. Reset (and every state of the sequencer before acquisition) holds r = 0 and
  p = floor(fcw) - 16. A lifted edge of the probe gear (`hi`) has N one lower than its neighbours and
  its residue read as r + 1.
- The lines cb, ft and fb leave flip-flops: the core decodes the filter's next code (`fine_decode`) and
  registers the lines on the edge that updates the filter. p is the accumulator's register, forced to 0
  from the bias wait to the divider reset.

## Acquisition gears

The filter multiplies beta by 32, 8 or 1 and ki by 256, 64 or 1 in the gears x32, x8 and x1 (tracking),
so ki/beta is 1/8 while acquiring and 1/64 in tracking. The sequencer sets the first gear when
acquisition starts: CTRL gear_start for a manual start, x32 after a search, a relock or a band hop. A
gear above x1 steps down when the mean of e, taken over whole limit cycles, is at most g_next / (2 g):
1/8 from x32 and 1/16 from x8. The mean runs from the first sign change of a window to its fifth, or to
the window's 64th cycle when a fifth does not come (a window with one change never passes). The
integral turns at each sign change, so at a passed test it restarts from the mean of its values at
the window's sign changes, two highs and two lows, and the faster gear's ripple does not carry into
the next. A gear that has not passed after 96 cycles steps down anyway, keeps its integral and sets
`gear_timeout`, which holds until the next start. The filter holds for two cycles after acquisition
starts, so the first decision it acts on is that of the third reference edge after the start edge.

That rule holds for a manual start, which behaves exactly as the core did before the sequencer. A start
by the sequencer (after a search, a loss of lock, a band hop or a word write) has to work against the
DTC's residue pattern while G is still wrong, which changes the sign every cycle or two and would end a
window of five sign changes within six cycles. Its gears are therefore x32, x8, x2 (beta x2, ki x8, gear
code 3) and x1, and each test spans at least 16 cycles in x32 and 32 in x8 and x2 from the window's first
sign change, ending at the first later change in the same direction as that one. A gear passes when the
mean of e is at most 1/8 (x32 and x8) or 1/4 (x2), and the integral restarts from its mean over the
first 16 or 32 cycles of the passing window. A window that holds a run of 24 equal signs does not
pass, because a slipping loop reads as many leads as lags.

After a search or a word write the preset can be 12.5 MHz off, and the first divided edge after the
divider reset comes up to about 1 ns from the reference (0.5 to 1.1 ns with the schematic tt and ff_cold
parameter files). Both are beyond x32's proportional step (about 4.3 MHz), so x32 then runs beta x64
(the filter's pull input): the phase is caught within a few cycles while the integral removes the
frequency error at its x32 rate. Each gear of such a start times out after 80 cycles, the integral's
settling from 15 MHz and one window, so the three gears take at most 2.4 us, and with the step
measurement's second x8 and its wait (start-up sequencer, below) at most 3.5 us. A gear that times out
restarts the integral from its running mean over about 32 cycles (the mean gains (I - mean) / 32 a
cycle), not from the end of a one-sided ramp. Other sequencer starts keep the manual rule's time-outs.

## Linear fine code

The loop filter's integral and output count in linear codes, each worth the mean fine step of a
segment (a thermometer step over 128). `fine_linear` maps the filter's output y (11.10) to the DCO code
through a line with eight points a segment: region r, 16 linear codes, spans slope(r) / 4 DCO codes.

| region r | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| slope(r), quarter codes | 80 | 73 | 68 | 64 | 61 | 58 | 55 | 53 |
| first DCO code of the region | 0 | 20 | 38.25 | 55.25 | 71.25 | 86.5 | 101 | 114.75 |

The slopes sum to 512, so every segment ends on its thermometer step, and no DCO code is skipped. They
come from `scripts/fine_shape.py`, the mean of the quadratics that the loop model fits to the binary
node's tables of bench model at tt, ss_hot, ff_cold, ss at -40 C and ff at 125 C
(`tests/cases/corners`). The fine code on the lines and in STATUS is the rounded DCO code. A preset
(PRESET, a search's, a hop's or a word write's) is a DCO code and enters the filter through the
inverse line, so the lines keep it exactly. The loop's gain in Hz a linear code then stays within 0.90
to 1.06 of the segment's mean step over the tables of tt, ss_hot, ff_cold and ff at 125 C, and 0.90 to
1.15 over ss at -40 C, whose table is the flattest (scripts/fine_shape.py's fit, not a run).

`tests/rtl/tb_fine_linear.sv` holds the line at known points (P(8) = 10, P(64) = 71.25,
P(120) = 121.375), against the line in real arithmetic at 20000 random codes within 2^-10, monotone in
1/32 steps, on the thermometer step at every segment's end, and every DCO code 0 to 2047 back through the
inverse to itself.

## DTC code and the gain loop

`dtc_ctrl` writes d = D_OFF + round(G r) + x on every logic edge, with D_OFF = 4, r the residue (0.16),
G the gain in codes per unit residue (8.4, 12 bits, reset value G_RST) and x the calibration
dither (-1, 0 or +1, added only with dither_en). Halves round up. A code above 255 or below 0 is held at
the rail and sets d_sat for the cycle it is held. The offset keeps room for the dither at r = 0, so at an
integer word the code stays at D_OFF, or D_OFF +- 1 with the dither, in every cycle but those of the
edge pairs described below (review S3).

The code, the edge it delays and the decision that judges it are three logic edges apart:

| logic edge | event |
|---|---|
| j | frac_acc writes p_j and r_j |
| j + 1 | dtc_ctrl writes d = D_OFF + round(G r_j) + x, x being the dither held since edge j |
| reference edge j + 2 | the divided edge that ends the period p_j set, delayed by d, meets the reference |
| j + 2 | the logic takes bb of that edge; the LMS pairs it with r_j and the calibration with x |

G adapts by sign-data LMS. On each edge with lms_en high, frac_zero low and the judged code not
clipped, G moves by -2^-mu e h codes, where h is the judged residue high-passed as the loop's own
phase-error response passes it, h_k = (7/8) h_(k-1) + r_k - r_(k-1) (one pole at 2.1 MHz, near the
loop's 2.03 MHz unity gain). G falls when the code was late (e = +1) on a rising h. Near an integer word
the loop tracks the slow ramp of the residue's error, so e carries the gradient only for the few cycles
after each wrap, where h is large; over the ramp h is small and its mean over a period is zero, so a
bias of e (a drifting DCO) moves G by nothing. The step is mu = 3 (1/8 code per unit h) after reset.
The LMS holds G when frac_zero is high (r is then 0 and h is cleared) and when lms_en is low. G is kept
within 64.0 to 250.0, so D_OFF + G + 1 never passes 255; with lms_en high, G at either limit sets d_sat.
A write (g_wr) loads G over the LMS.

The core runs the LMS in acquisition as well as in tracking and lock (CTRL lms_en). In the acquisition
gears the step is 4h, 2h and h codes a cycle (x32, x8, x2; input `fast` of dtc_ctrl), taken only where
|h| >= 1/4, so that a slewing loop's biased e, met over part of a slow residue ramp where h is small and
of one sign, moves G by nothing. From the start of tracking the step is 2^-mu h again on every edge.

G starts from the typical corner. G_RST is 16 T_dco / lsb at FCW_RST, 85027 / word with lsb = 1.882 ps,
the least-squares slope of the tt delay table over codes 4 to 200 (2957, or 184.8 codes, at 28.75).
Because the DTC step does not change with the word, a word write scales the present G by old word over
new (input `reload`, four edges after fcw_wr), with 1/word from a line over 28.0 to 30.0 that is
within 0.2%. A learnt or written G is therefore kept across word changes, and a search keeps G as it
is. At ss_hot G_RST is about 20% high and at ff_cold about 7% low.

A wrap (r stepping by half a period or more: the carry below a fraction of 1/2, the missing carry above
it) steps the time error by the G error times a DCO period, and the loop slews the step out in a run of
one sign. For the first eight wraps in lock after reset, a word write or a search (input `restart`), the
wrap gear takes the place of the mu gear. Over the run that starts at the first decision after the wrap,
the k-th decision moves G by G (463 + 16 k) 2^-20 in the direction of the run's sign times the step's,
so a run of L cycles moves G by G (463 L + 8 L (L + 1)) 2^-20. That is half of the relative G error that
a run of that length shows in the model's loop at the three schematic corners before the loop-gain
calibration has moved (20% gives runs of 85 to 94 cycles). The first two wraps count up to 127 cycles,
the later ones 48 at most. From the fourth wrap the step is halved, and halved again at the sixth and
eighth, because a single run also carries the loop's own wander, which reads as 1.5% of G at tt and
3.5% at ss_hot. The gear counts only in lock, since an unlocked loop's runs are slews, and it is
cleared at an integer word, so the edge pairs described below never reach it.

Within 2^-8 of an integer word a wrap comes only every 256 edges or more (10.24 us at 28 + 2^-10), so
there the wrap gear is off and the probe gear learns G in lock. Behind each carry of a rising residue,
frac_acc keeps the edges lifted (one DCO period early, output `hi`, the DTC then taking r + 1) until r
reaches 3/16, where the wrap's step is taken. About one edge in five (a second LFSR of the same
polynomial, seed 0x2B5D) is flipped to the other form for that edge alone, which moves it by the G
error. The loop filter skips the flipped edge's decision (output `skip`), and when that decision
differs from the next edge's, G moves by h/2 in the flipped edge's sense (h is near 1.0 there). Every
change of sense halves the move, down to h/64, and after 64 moves the mu gear takes over. A falling
residue has no held stretch, and its flips lift single edges below 3/16 ahead of the wrap. From 20%
high at ss_hot the first stretch (192 edges at 28 + 2^-10) leaves G within about 3%, so the wrap's step
is under 10 ps. The lifted code stays below 255 for G up to 3395 (ff_cold at 28.0 is about 3250).

| case (tests/rtl/tb_dtc_ctrl.sv) | result |
|---|---|
| word 28.75 to 29.5 from G 2957 | G 2881 (2957 x 28.75 / 29.5 = 2881.8) |
| word 29.5 to 28.0 from G 2000 | G 2107 (x 1.0535) |
| one wrap, run of 89 leads, G 3000 against 2500 | 0.58 of the error removed |
| one wrap, run of 89 lags, G 2000 against 2500 | 0.43 of the error removed |
| one wrap, run of 89 lags, G 3000 against 2500 | G moves away (-0.65) |
| 28 + 2^-10, 4096 edges, probe on, random flips | N + r advances by the word on every edge, no lifted r at 3/16 or above |
| probe gear, G 3000, flipped edge early, next late | G falls by h/2 (100 to 135), by half that from a turn on |

At an integer word (frac_zero) the residue is 0 and G could not be learnt, yet the loop-gain
calibration needs it. While locked there with lms_en set, one edge in about eight (a 15-bit LFSR,
x^15 + x^14 + 1, seed 0x4C31) is made one DCO period early and the next one period late: the
accumulator takes the word less one residue LSB and then the word plus one (`nudge` of frac_acc), so N
is N - 1 then N + 1 (27 and 29 at 28.0, 29 and 31 at 30.0) and r is 1 - 2^-16 between them. The DTC
delays the early edge by G codes, the average word is exact, and the LMS learns G from the pair as it
does at a fractional word. frac_zero is then withheld from dtc_ctrl. With lms_en clear the modulus
stays N.

`tests/rtl/tb_dtc_loop.sv` (RTL in a behavioural bang-bang loop: 36.2 kHz mean fine step with the binary
node's shape, beta 3.75 LSB,
ki/beta 1/64, a = 1/2, an ideal DTC of a set step, gaussian detector noise from a fixed seed) gives:

| case | result |
|---|---|
| bb against residues, LMS off, G 30% low, 28.75 | covariance of e_k with r of edge k - 1, k - 2, k - 3: +0.000, -0.248, +0.004 |
| 28 + 2^-10, G from -30% | within 1% after 48128 cycles, final error +0.03% |
| 28 + 2^-10, G from +30% | within 1% after 47109 cycles, final error -0.04% |
| 28.75, G from -30% | within 1% after 1485 cycles, final error -0.17% |
| 28.75, G from +30% | within 1% after 1549 cycles, final error -0.18% |
| 28 + 2^-10, G from -30%, in lock (probe gear) | within 1% after 163 cycles, final error +0.04% |
| 28 + 2^-10, G from +30%, in lock (probe gear) | within 1% after 102 cycles, final error -0.08% |
| 28.0, 20 MHz/ms drift for 0.4 ms, LMS on | G unchanged, with frac_zero and with the freeze lifted |
| true G 290 or 58 | G held at 250.0 or 64.0, d_sat set |

The bench's noise is 3 ps rms and the DTC step 2.32 ps (G = 150 at 2.875 GHz). The model must repeat
the +-30% cases at ss_hot and ff_cold with the corner's DTC table.

## Loop-gain calibration

`loop_gain_cal` measures the detector's gain and scales the loop filter's beta and ki by gain/64, so the
filter uses min(255, beta x gain / 64). Its dither is nonzero one cycle in four with a random sign,
from a 15-bit LFSR (x^15 + x^14 + 1, seed 0x2B5D), so it costs LSB_t/2 rms at the detector. Over 2048
dithered cycles (about 8200 logic cycles) it sums e x, leaving out cycles whose judged code was clipped
(d_sat), and takes the mean m.

For a gaussian time error of rms sigma_0 at the detector, m = erf(a) with a = LSB_t / (sqrt(2) sigma_0),
while the loop's small-signal gain with the dither present is K_bb = c / LSB_t, c = (2/sqrt(pi)) a
(3/4 + exp(-a^2)/4). A 17-point table maps m to c (c/m is 1.00 at small m and 1.08 at m = 0.75).
Because G = T_dco / LSB_t, K_bb T_dco = c G, and the DTC's step cancels. The fine step Delta_f comes
from the start-up sequencer's measurement: n, the linear codes that 1/32 of a word spans (word_codes),
is 3.125 MHz over Delta_f. The new gain is the mean of the old and 64 KT n / (n_0 c G), where
n_0 = 86.3 codes (1381 in 1/16 codes, word_codes' reset value) is n at 36.2 kHz and KT = 94.0 is the
K_bb T_dco that gives f_u = K_bb T_dco beta Delta_f / (2 pi) = 2.03 MHz at beta = 3.75 LSB and 36.2 kHz.
The product n Delta_f is 3.125 MHz whatever the step, so f_u no longer follows it. A value above 255,
below 16, or m <= 0 (no correlation, or cal_en without dither_en) holds the gain at the limit and sets
cal_range until a later window falls in range.

The mean fine step moves from 27 to 49 kHz over the corners and the bands near 2.8 and 3.0 GHz (bench
model's tables at five corners: about 1.5x from the load resistance and the capacitors' corners, and
the square of the frequency), and the binary node's step a further 0.8 to 1.2 of the mean within a
segment. The linear fine code takes out the second and n the first. What is left is the scatter of the
node's shape about the linear code's (0.90 to 1.15 of the mean step) and the measurement's own error,
which the cases of tests/rtl/tb_sprig_core.sv put within 4% (start-up sequencer, below). G's error passes in full, so G must be learnt at
every word: at an integer word the edge pairs above give the LMS a DCO period to compare with the DTC,
which a reset value of G at the middle of the corners' range could not (the DTC's step moves about 2x
over them, so such a value is still about 40% off at the extremes). T_dco cancels exactly. The model
prints the worst bandwidth over integer and fractional words (28.0, 29.0 and 30.0 among them), and
bench bandwidth_ends over words whose code sits at either end of a segment near 2.8 and 3.0 GHz.

From `tests/rtl/tb_dtc_loop.sv` at 28.75 with the LMS running from G = 150.0 (K_bb measured as the
mean over the run of the detector's slope, 2 pdf(time error), given its noise). The bench has no
sequencer, so word_codes stays at its reset value, and a step 10% large passes in full:

| detector noise | DTC step | G (true) | gain | sigma_t | K_bb x beta_eff / target |
|---|---|---|---|---|---|
| 3 ps | 2.32 ps | 150.6 (149.9) | 72 | 3.48 ps | 0.969 |
| 2 ps | 1.75 ps | 199.0 (198.8) | 51 | 2.37 ps | 0.986 |
| 6 ps | 3.5 ps | 99.6 (99.4) | 144 | 6.70 ps | 0.983 |
| 3 ps, fine step +10% | 2.32 ps | 150.1 (149.9) | 72 | 3.49 ps | 1.077 |
| 40 ps | 2.32 ps | 153.1 (149.9) | 254 | 40.9 ps | 0.287, cal_range set |

## Register map

The APB registers (`apb_regs`) sit on pclk. The reset value of each field is the core's parameter of
the same name.

| address | name | access | fields |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] run, [1] manual (no search, start at PRESET, no divider reset), [3:2] gear_start (0 x1, 1 x8, 2 x32), [4] lms_en, [5] cal_en, [6] dither_en, [7] lol_en |
| 0x04 | FCW | rw | [20:0] word, 5.16 (28.0 = 0x1C0000) |
| 0x08 | GAIN | rw | [7:0] beta (1/8 of a linear code), [15:8] ki (2^-10 of a linear code), [17:16] a_sh |
| 0x0C | LMS | rw | [3:0] mu, [27:16] G (a write loads G; a read returns the value written, the live G is in STATUS2) |
| 0x10 | PRESET | rw | [5:0] band, [26:16] fine |
| 0x14 | STATUS | ro | [0] lock, [4:1] state, [10:5] band, [21:11] fine, [23:22] gear (0 x1, 1 x8, 2 x32, 3 x2), [24] no_band, [25] d_sat, [26] cal_range, [27] gear_timeout, [28] lol_seen, [29] fail |
| 0x18 | STATUS2 | ro | [11:0] G, [23:16] gain, [31:24] word_codes in whole codes (the linear codes 1/32 of a word spans, 3.125 MHz over the mean fine step) |
| 0x1C | COUNT | ro | [15:0] the last ck8 count of the band search |
| 0x20 | TUNE | rw | [26:16] hop_fine, [12:0] fine_per_word |

Reset values with the default parameters: CTRL 0x01, FCW 0x1CC000, GAIN 0x13C1E, LMS 0x0B8D_0003,
PRESET 0x0400_0020, TUNE 0x0400_0ADA. STATUS2 and COUNT read 0 until the first read of STATUS.
hop_fine is the fine codes a band hop moves (a rail's hop, the slip check's bands and the search's band
offset), and fine_per_word the fine codes a unit of word spans, which scale the band search, the fine
preset, the slip check, the step measurement and word writes. The reset values fit a DCO whose bands
lie 1024 codes apart (half the 2048-code fine range, an overlap of 50%) and whose mean fine step is
36 kHz (2778 is 100 MHz, one unit of word, over 36 kHz). Both are to be written from the DCO's
measured band spacing and step (the bring-up code is not built yet; the model's set-up writes them).

Every write and every read of STATUS crosses to clk through one handshake. The pclk side holds the
operation, address and data and toggles a request; clk synchronises it in two flip-flops, acts on the
edge (a write updates its clk-side register, with one-cycle fcw_wr or g_wr pulses for FCW and LMS; a
STATUS read captures every status field on one clk edge) and echoes the request, which pclk synchronises
back. pready stays low until the echo returns (at most 8 pclk cycles in the bench, pclk at 50 to
137 MHz against a 100 MHz clk), so one transfer is in flight at a time. STATUS2 and COUNT return the same snapshot
without a handshake. Reads of CTRL to PRESET and of TUNE return the pclk-side copy. An unaligned address, an address
above 0x20 and a write to a read-only register complete at once with pslverr and change nothing.
presetn and rst_n must be asserted together: a reset of one side alone can lose or repeat the transfer
in flight.

`tests/rtl/tb_apb_regs.sv` reads STATUS 200 times at each of 50, 100 and 137 MHz with pclk's phase moved
before every read, while every status field flips all its bits on each clk edge (fine 511 to 512) and
the status bits reach the block with 0.1 to 1.4 ns of skew: no read is torn, and each COUNT value lies
within its STATUS transfer. Every register's reset value reads back; each of 120 writes lands in clk's
domain exactly once, before its transfer completes.

## Frequency counter

`freq_count` counts ck8 rising edges in a 12-bit binary counter on ck8, registered as Gray code, and
clk reads it through two flip-flops and turns it back to binary. A window of W clk cycles (up to 255)
takes the value at its first edge and at its W-th and returns the difference modulo 4096, with a done
pulse. Both samples are two clk edges late by the same amount, so the window is exactly W reference
periods. ck8's side is reset asynchronously from a registered copy of rst_n and released on ck8, so a
stopped ck8 leaves the counter known at 0.

`tests/rtl/tb_freq_count.sv` compares every window with the bench's own count of ck8 edges: at 459.5 and
460.5 counts a window of 128 (half a count either side of the 28.75 target), eight phases each, every
count is one of the two neighbours and equals the edges in its window, with means 459.56 and 460.47; at
one and a half counts either side the decision count > 460 is right at every phase. It also runs
16-cycle windows at 640 MHz, 120 windows at a period with no simple ratio to clk, 80 windows across the
counter's wrap, and a stopped ck8.

## Start-up sequencer

`sequencer` runs the start, supervises lock and owns the gear rule. Its state is STATUS[4:1].

| state | name | action | leaves |
|---|---|---|---|
| 0 | idle | accumulator cleared, filter loaded with PRESET's fine, lines at PRESET | run |
| 1 | bias wait | p = 0, band 32, fine 1024 | after 0.5 us (50 cycles) |
| 2 | search | a 32-cycle count at band 32 predicts the band, p = 0 | after one window |
| 3 | verify | 64-cycle counts at the predicted band, one move | at a band whose fine range holds the word |
| 4 | fine preset | fine from the last count | at once, or to fail with no_band |
| 5 | divider reset | div_rst high 4 cycles, filter loaded with the preset | released on a clk edge |
| 6 | acquisition | gears x32, x8 and (after the sequencer's own start) x2; after a search, a word write or a loss of lock x32 and x8 at the word moved by 1/32 first | gear x1 |
| 7 | tracking | gear x1, lock test | 1 us balanced, or a rail |
| 8 | locked | lock high, loss-of-lock test and slip check | loss, slip, rail, word write |
| 9 | fail | filter held, accumulator cleared, fail high | run low or a word write |

The cold-start figure (coldstart_us, from reset release to lock in the model, whose DCO starts at its
final tail current) holds only when run is set, or reset released with run = 1, once the supplies are
up and the bias and the DCO's mirror line have settled, at least 6 us after the supplies reach their
values: the bias came within 1% of its currents 0.61 us after the end of a 1 us supply ramp (bench
bias at ss_hot, `signoff sim benches/crossings.toml bias --corner ss_hot` at commit 1203780,
schematic), and the tails follow it through the mirror line's 50 k, 20 pF filter (1 us), which takes
4.6 us more to come within 1%, so the 0.5 us bias wait does not cover it. It also holds only with TUNE
written from the DCO's measured band spacing and mean step at the word's band: that is the bring-up
code's job, which is not built yet, and the model's set-up writes TUNE that way. With TUNE at its reset
values a start at ff_cold can keep a band whose fine range does not reach the word; in gear x1 the
slipping loop does not reach the rail, so no hop moves it, and the start fails to lock within 10 us. No
project bench starts at ff_cold with TUNE at its reset values.

With CTRL manual set, idle goes straight to acquisition at PRESET's band and fine with gear_start and
no divider reset. The first run edge is then the accumulator's first edge and the filter holds for two
cycles, exactly as the core did before the sequencer. Clearing run returns every state to idle, and setting
it again clears lol_seen, no_band and gear_timeout. While in reset the core takes the parameters'
values in place of the register block's outputs, so one reset edge is enough. The core passes CTRL
lms_en and cal_en to the DTC gain loop and the loop-gain calibration only in tracking and lock, so
neither adapts on the errors of a search or an acquisition.

**Band search.** With p = 0 (N = 16), ck8 is f/8, so a window of W reference cycles counts FCW x W / 8
at the target and reads the frequency to one count, 800/W MHz. The DCO period is close to a straight
line in the band code (at most 0.6 of a band off it in the three corner files), so one count at band 32
gives the band offset: the fine offset (FCW - 8 count / W) x fine_per_word, over hop_fine, scaled by
the target count over the count. A restoring divider forms the quotient in seven clk cycles, it is
rounded to a whole band, and the band moves by it within 0 to 63. This first window is 32 cycles,
because its 25 MHz is under one band step and the prediction only has to land within two bands of the
word.

The predicted band is then counted for 64 cycles (12.5 MHz). The bands overlap by about half their fine
range, so the search does not need the nearest band, only one whose fine range holds the word with
margin. When the count puts the word within half a band step of the band's midrange the band is kept.
Otherwise the band moves once by the rounded offset this count gives and is counted again. The band
kept then holds the word within half a step plus 12.5 MHz of its midrange, which is inside its fine
range (half of it is 33 to 40 MHz near the target) at every corner. A further move, three at most,
comes only when the last count puts the word beyond the band's fine range by more than a count, as
with a TUNE written for another word. Each window starts four edges after the band register changes:
one for the code line, two for the synchroniser and one of margin for the DCO to settle. The search
takes 1.3 us when the predicted band is kept and 2.1 us with a move.

**Fine preset.** fine = 1024 + (FCW - count / 8) x fine_per_word from the last 64-cycle count, limited
to 8 to 2039, so its error is within 12.5 MHz. A count that puts the word more than a count beyond the
fine range (an offset above 1024 + fine_per_word / 8 codes) means that no band reaches the word, so
no_band is set and the sequencer fails.

**Divider reset.** div_rst is a register, high for four cycles and released on the clk edge that starts
acquisition. The accumulator's first edge and the filter's load are that same edge, so the first divided
edge comes a fixed time after a known reference edge (the divider's own fixed count of DCO cycles after
the release), whatever phase the search left the divider in.

**Step measurement.** The loop's gain in Hz follows the fine step, so an acquisition after a search, a
word write, a slip or a loss of lock measures it. The word given to the accumulator is moved by 1/32
(3.125 MHz) towards the band's midrange (up when the preset is below fine 1024, and always away from
28.0 and 30.0), and the preset by fine_per_word / 32 codes with it. x32 and x8 run there. When x8
passes, the integral's mean over the passing window is kept, and x8 runs on until the accumulator has
taken the moved word 32 times over (at most 31 cycles more), so that the residue is the word's own again
(0 at an integer word, where the DTC no longer follows it). The word then returns, the integral moves by
fine_per_word / 32 codes, and x8 and x2 run at the word as after any start. word_codes (1/16 codes)
becomes the difference of the x8 mean and the x2 pass's mean in linear codes, 3.125 MHz over the mean
fine step, if it lies within half and twice its reset value 1381 (36.2 kHz); otherwise, or in a manual
start or after a hop, it keeps its last value. A gear that times out hands on its running mean as
usual, which the measurement takes too. The x8 mean carries a few codes of that gear's ripple, so the
measurement is good to about 4%; it adds one x8 window and up to 31 cycles to a start.

| case (tests/rtl/tb_sprig_core.sv, 28.75) | word_codes / 16 | 3.125 MHz over the mean step |
|---|---|---|
| mean step 27 kHz, TUNE for 27 kHz | 112.69 | 115.74 |
| mean step 36 kHz, TUNE for 36 kHz | 89.88 | 86.81 |
| mean step 49 kHz, TUNE for 49 kHz | 64.44 | 63.78 |
| mean step 49 kHz, TUNE for 36 kHz | 63.56 | 63.78 |

**Lock.** In tracking, the signs are taken in blocks of 25 cycles, and after each block the last four
(1 us) are judged. Lock is set when |sum e| <= 48 over them and none held a run of 48 equal signs. In the
model at the nominal parameters (flicker corner 300 kHz) a locked loop fails 2 to 4% of such windows at
these thresholds, against 18 to 23% at 32 and 32.

Tracking is supervised with the acquisition (below). When tracking times out with the LMS on, G is
still being learnt at a slow residue pattern, which a search cannot mend, so acquisition starts again
from the present fine code through the divider reset, up to seven times before the usual rule applies.

## Loss of lock

With CTRL lol_en set, a locked loop loses lock on any of:

- a run of 160 equal detector signs;
- |sum e| >= 256 within a block of 1024 cycles (the sum restarts every 1024 cycles);
- a slip: two count windows in a row each at least 2 ck8 pulses off the lock count, with one sign;
- a fine code within 8 LSB of a rail (below 8 or above 2039).

Each drops lock, sets lol_seen (sticky until the next start) and re-enters acquisition through the
divider reset, so the divider is realigned to the reference (the reset is released on a clk edge, the
inverse of the reference) whatever phase the disturbance left it in. After a run or a sum the
acquisition starts at the present fine code, and the integral is held in x32 until the first sign
change, as after a search. A rail hops one band (up at the top rail, down at the bottom) with the fine
code moved by TUNE hop_fine, which the bring-up code writes from the band spacing it measures. A fine
code that reaches a rail in tracking hops the same way, but a rail passed in the x32, x8 or x2 gears
never does. A second rail before lock returns, or a rail at band 0 or 63, counts as an acquisition
time-out: the first searches and the second fails.

**Slip check.** A loop that slips by more than about 9 MHz reads as many leads as lags, so neither the
run nor the sum sees it. In lock the frequency counter therefore counts ck8 over back-to-back windows
of 255 cycles. A locked divider gives 2 + p3 ck8 pulses a reference period (3 for words 24 to 31), so a
window's count is 765 but for one edge at either end, and a half-period reference jump moves one
window by at most 3. Two windows in a row at 2 or more off with one sign are a slip, which catches a
frequency error from about 11 MHz. The second window's count also gives the fine code the loop needs,
fine - (count - 765) x N x fine_per_word / 765, and acquisition starts there with the integral held.
When that code lies past a rail the band hops with it (moved by hop_fine), and when it lies more than a
band past, the sequencer searches. COUNT then reads the last window's count.

The thresholds come from a false-alarm rate of one in a second (10^8 reference cycles) at typical. The
locked loop was run for 10^9 reference cycles (`cc -O2 benches/lol_rate.c -lm -o lol_rate &&
./lol_rate 1e9`, a model of the linearised loop, not of the schematic): 36.2 kHz fine step, beta 3.75
LSB, ki = beta/64, a = 1/2, the code taken half a period late, 3 ps rms gaussian noise at the detector
and the DCO's white FM at the budget, -92 dBc/Hz at 1 MHz, a walk of 0.87 ps rms a reference cycle.
The signs are far from a fair coin, because the DCO's walk moves the phase over several cycles:

| figure (10^9 cycles, no drift) | value |
|---|---|
| runs of at least 40 equal signs | 8.1 x 10^-6 a cycle |
| runs of at least 66 | 1.0 x 10^-8 a cycle (one a second) |
| longest run | 73 |
| tail of the run length | a factor e every 3.6 cycles |
| sum of e over 1024 cycles, magnitude | 15.3 rms, at least 68 in 1.1 x 10^-5 of the blocks (one a second), largest 76 |

A run threshold of 66 meets the rate with white FM alone. The model's DCO noise at the nominal
parameters has a flicker part as well (corner 300 kHz), and there the tail is longer: over 1.6 x 10^6
locked cycles at 28.0, 28.75 and 29 + 63/64 (model, nominal parameters), runs of 40, 64 and 96 came
5.2 x 10^-4, 4.1 x 10^-5 and 1.9 x 10^-6 a cycle, a factor e every 9 to 10 cycles, so 96 fired about
every 5 ms. 160 is about 10^-8 a cycle by that tail. A real loss (a frequency error the integral cannot
follow) trips it within 1.6 us, and the sum test within 2.6 us. The sum must also hold under drift: at 20 MHz/ms the integral follows with a mean e of
about 0.1, and the sum over 1024 cycles is 98 rms with a largest value of 156 in 2 x 10^7 cycles
(`./lol_rate 2e7 2e10`). A threshold of 128 would fire in 2.4% of those blocks, so it is 256, a mean
of 1/4, more than 20 noise rms above the locked loop and 100 above the drift.

## Word writes, supervision and the fail state

A write of FCW while idle or in the bias wait only changes the word. During the search it restarts the
search. From the divider reset, acquisition, tracking or lock it drops lock and re-enters acquisition
through the divider reset with the fine code moved by fine_per_word codes a unit of word, and its gears
run as after a search; if that code leaves 8 to 2039 it searches instead. In the fail state a word write starts a search.

Acquisition is supervised after a search, and after a manual start when lol_en is set: lock must come
within 1023 cycles of the start of acquisition. The first time-out searches again (a manual start
re-enters acquisition at PRESET), the second fails. While supervised, d_sat in 128 cycles of a
1024-cycle block of lock (or of one acquisition) also fails. A search that finds no band fails with
no_band. The fail state holds the filter, clears the accumulator, keeps lock low and waits for run to
clear or for a word write. A manual start with lol_en clear is never supervised, so it behaves as the
core did before the sequencer.

## Core checks

`tests/rtl/tb_sprig_core.sv` closes the loop around its own event model (ideal DTC of 2.5 ps, the DCO
taking its code 0.01 to 2 ns after clk, a detector deciding at the reference edge). It drives the core
through APB writes of every register and a start by CTRL, checks every output bit for unknowns at
every edge from the first reset edge, and holds the manual cases: reset values, the four gear_start
codes, five held words, the gear rule against a reference at every edge (constant, alternating,
limit cycles of 8 and of 11 with 7 and 4 leads, 30 random runs), the 18 closed-loop cases at 28.75 and
29 + 63/64 with presets 0 and +-15 MHz (x1 within 160 cycles in each, the +-15 MHz cases through the x32
time-out), d_sat at G = 255.9375, and the band preset written while running.

For cold starts the model's DCO has 64 bands from 2.1 GHz (band 0, fine 0) to 4.1 GHz (band 63,
fine 2047) in equal ratios with a 0.2% ripple, about 30 MHz a band at 2.9 GHz against a fine range of
74 MHz (60% overlap), a fine step of 36 kHz, the code taken 1 ns after clk, ck8 at f/8 with p = 0 and
2 + p3 pulses a divider period otherwise, and a divider that stops while div_rst is high and gives its
first edge 12 DCO cycles after the release. TUNE is written from that DCO's band spacing at the word
and its step. Each cold start is checked for the band after the first count (within two of the nearest),
the search (within 300 cycles), the band it keeps (within one of the nearest, the word 5 MHz inside its
fine range) and lock within 800 cycles. A search whose band move has the wrong sign ends in the fail
state at 28.0, and one that keeps a band it should leave locks after 16 us. Figures from that bench
(event model, RTL in Icarus, commit 35ca16c):

| case | result |
|---|---|
| cold start, 28.0, 28.75, 29 + 63/64 and 30.0, eight divider and ck8 phases each | all 32 lock 4.15 to 5.35 us after run (mean 4.61), searches of 1.28 or 2.08 us, within 2.7 ps over the last 100 cycles |
| cold start, 24 words from 29.08 to 30.0, 4 MHz apart (bands 31 to 34), phases 0 to 7 in turn | all lock 3.90 to 5.39 us after run (mean 4.61), each within one band of the nearest |
| cold start at 28.62 with the DTC step 1.875 and 3.375 ps (G written 25% low and 35% high), LMS on | lock at 4.45 and 4.58 us, G within 0.5% of the step's 2000 cycles later |
| 29.0 with the LMS on, G from 25% low | 717 edge pairs at N = 28 and 30 in 8000 locked cycles and no other modulus, G 184.44 against 183.91 |
| 29.0 with the LMS off | N = 29 in all 8000 locked cycles |
| word 28.75 to 28.85 while locked | lock falls on the edge the write reaches clk and returns 2.35 us later, no search |
| DCO 10 MHz faster while locked | loss of lock after 161 cycles, lol_seen set, lock again 4.41 us later |
| locked, 3 ps detector noise and the DCO's walk, 30000 cycles | no loss of lock, longest run of equal signs 34 |
| drift of -0.03 MHz/us from fine 1990 at band 30 (manual start) | band 30 to 31 after 56.1 us, lock again 2.30 us later, no search |
| word 4 MHz above and below band 30 (manual start, TUNE from this DCO) | rail reached in tracking, band 31 and 29, lock 2.33 and 2.92 us after the hop, no search |
| word at fine 1985 of band 30, started 3 ns off | the x32 swing reaches fine 2047, no hop, lock at band 30 |
| divider and ck8 edges 5 ns earlier while locked (a half-period reference jump) | lol_seen after 158 cycles, div_rst high 4 clk edges and released on a clk edge, lock 238 cycles after lol_seen |
| words 20.0 and 4.0 (under band 0) | fail with no_band after the search |
| DTC step 1.2 ps with the LMS on (G would need 290, above its 250.0 limit) | locks at 4.25 us, G 250.0 at its limit with d_sat, fail 1.64 us later |
| detector stuck at lag after lock | loss of lock, two acquisition time-outs with a search between, fail 14.5 us later, held |

The manual start was also compared with the core as it stood before the sequencer (its git version in
a temporary folder, outside the repository): six sets of presets and gains, 40014 cycles each with
the same random bb (change rates 10 to 50%, steady biases and a 7/4 limit cycle) and 23 resets of one
to three edges; every line, gear, gear_timeout and d_sat matched on every cycle, from the first reset
edge, and div_rst stayed low. The same comparison with the gear time-out moved by one cycle differed in
78435 cycles. It was repeated against the core of commit 433d006 for the sequencer's own starts, the x2
gear, the quarter lock test, the fast LMS, the integral's hold after a search, the slip test and the
integer-word edge pairs (logic at 3abc10c; six sets, 40037 to 40042
cycles each, 20 resets of one to three edges, CTRL gear_start x1, x8 and x32, words 28.0 to 29 + 63/64):
every line, p, d, gear, gear_timeout and d_sat matched and div_rst stayed low. The lock flag is not
compared, because its test changed. With the sequencer's gear rule forced on for the manual start the
same comparison differed in 36605 cycles, and with the time-out moved by one in 26642.
