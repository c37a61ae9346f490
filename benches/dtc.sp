DTC bench: code-to-delay table over all 256 codes, range, power
* The DTC (circuits/dtc.sp) is driven by a fixture that stands for the divider's CMOS output stage
* and loaded by the detector's input (10 fF) plus 10 fF of wire. One 100 MHz period per code:
* edge j (j = 0..255) is delayed with code j, and edge 256 again with code 0, each code written 7 ns
* after the previous rising edge (the late end of the logic's 3 to 7 ns window, so 3 ns to settle).
* Prints range_ps (delay at 255 minus delay at 0), settle_ps (code 0 after code 255 against code 0
* from rest), power_mw (the DTC's vdd only, over the whole sweep) and writes dtc_table.csv
* (code,delay_ps) in the run folder; benches/dtc_fit.py fits it (lsb_ps, inl_ps, dnl_ps).
* Delays are 50% of vdd at the DTC's in pin to 50% of vdd at its out pin.

.param tref = 10n
.param t0 = 25n
.param tcode = 7n
.param tedge = 80p
* bit k switches k x 1 ps after bit 0 (as flip-flops do; coincident edges stall the step control)
.param tskew = 1p
* div_out is high for one ck8 period, 8 to 13 DCO cycles: the shortest, 2.67 ns at 3.0 GHz
.param thigh = 2.67n
.csparam vsup = {vdd}
.csparam tref_cs = {tref}
.csparam t0_cs = {t0}

vdd vdd 0 {vdd}
* fixture supply apart, so that power_mw is the DTC's alone
vfix vfix 0 {vdd}

* Stand-in for the divider's output stage (circuits/div.sp: a TSPC stage with a 0.6 um output, then
* the 1u/2u inverter that drives div_out): a 0.5u/1u inverter, then a 1u/2u inverter on vdd, fed by a
* pulse with 100 ps edges. First pulse at 5 ns: two warm-up edges before edge 0.
vsrc src 0 pulse(0 {vdd} {t0-2*tref} 100p 100p {thigh} {tref})
Xf1n f1 src 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xf1p f1 src vfix vfix sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xf2n in f1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xf2p in f1 vfix vfix sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 5 fF of route from the divider
cwin in 0 5f

* Code lines (stand for the logic's co-simulation bridges, 80 ps edges). Code j is valid from
* tcode after edge j-1 to tcode after edge j, so bit k first rises tcode after edge 2^k - 1.
vd0 d0 0 pulse(0 {vdd} {t0+(1-1)*tref+tcode+0*tskew} {tedge} {tedge} {1*tref-tedge} {2*tref})
vd1 d1 0 pulse(0 {vdd} {t0+(2-1)*tref+tcode+1*tskew} {tedge} {tedge} {2*tref-tedge} {4*tref})
vd2 d2 0 pulse(0 {vdd} {t0+(4-1)*tref+tcode+2*tskew} {tedge} {tedge} {4*tref-tedge} {8*tref})
vd3 d3 0 pulse(0 {vdd} {t0+(8-1)*tref+tcode+3*tskew} {tedge} {tedge} {8*tref-tedge} {16*tref})
vd4 d4 0 pulse(0 {vdd} {t0+(16-1)*tref+tcode+4*tskew} {tedge} {tedge} {16*tref-tedge} {32*tref})
vd5 d5 0 pulse(0 {vdd} {t0+(32-1)*tref+tcode+5*tskew} {tedge} {tedge} {32*tref-tedge} {64*tref})
vd6 d6 0 pulse(0 {vdd} {t0+(64-1)*tref+tcode+6*tskew} {tedge} {tedge} {64*tref-tedge} {128*tref})
vd7 d7 0 pulse(0 {vdd} {t0+(128-1)*tref+tcode+7*tskew} {tedge} {tedge} {128*tref-tedge} {256*tref})

Xdut out in d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 dtc
* detector input (10 fF) and 10 fF of wire
cload out 0 20f

.control
* trap, 10 ps steps at most, reltol 1e-4: the table agrees with a 5 ps run within 0.07 ps (less a
* common 0.16 ps); at the default reltol a code change can stall the step ("timestep too small")
option method=trap
option reltol=1e-4
tran 1p 2.59u 0 10p
let vh = vsup/2
* delay of edge j: the first in and out rising edges after 2 ns before edge j
echo "code,delay_ps" > dtc_table.csv
let dl = vector(257)
let nbad = 0
let j = 0
while j < 257
  let tlo = t0_cs + j*tref_cs - 2n
  * one meas for the difference keeps full precision (meas keeps 7 digits, so not t_out - t_in);
  * a failed meas keeps its old value: clear it first, check after
  let dly = -1
  meas tran dly trig v(in) val=vh rise=1 td=$&tlo targ v(out) val=vh rise=1 td=$&tlo
  if dly <= 0
    let nbad = nbad + 1
  end
  if dly > 5n
    let nbad = nbad + 1
  end
  let dj = dly*1e12
  let dl[j] = dj
  if j < 256
    echo "$&j,$&dj" >> dtc_table.csv
  end
  let j = j + 1
end
let d0 = dl[0]
let d255 = dl[255]
let d256 = dl[256]
let range_ps = d255 - d0
let settle_ps = d256 - d0
let tend = t0_cs + 256*tref_cs
meas tran iavg avg i(vdd) from=$&t0_cs to=$&tend
let power_mw = -iavg*vsup*1e3
echo "failed_edges = $&nbad"
if nbad = 0
  echo "delay0_ps = $&d0"
  echo "range_ps = $&range_ps"
  echo "settle_ps = $&settle_ps"
  echo "power_mw = $&power_mw"
else
  echo "edges missed: no figures printed"
  echo "code,delay_ps" > dtc_table.csv
  echo "missing" >> dtc_table.csv
end
.endc
.end
