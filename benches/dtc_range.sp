DTC range bench: delay at code 255 less delay at code 0, each after a period at the same code
* The fixture and loads are benches/dtc.sp's (the full table, make r6). Edges 0 to 4 carry codes
* 0, 0, 255, 255, 0, each code written 7 ns after the previous rising edge, so edges 1 and 3 read
* settled codes and edge 4 reads code 0 one period after code 255.

.param tref = 10n
.param t0 = 25n
.param tcode = 7n
.param tedge = 80p
.param tskew = 1p
.param thigh = 2.67n
.csparam vsup = {vdd}
.csparam tref_cs = {tref}
.csparam t0_cs = {t0}

vdd vdd 0 {vdd}
vfix vfix 0 {vdd}

* divider's output stage
vsrc src 0 pulse(0 {vdd} {t0-2*tref} 100p 100p {thigh} {tref})
Xf1n f1 src 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xf1p f1 src vfix vfix sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xf2n in f1 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xf2p in f1 vfix vfix sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwin in 0 5f

* every bit high for edges 2 and 3, bit k k x 1 ps after bit 0
vd0 d0 0 pwl(0 0 {t0+tref+tcode+0*tskew} 0 {t0+tref+tcode+0*tskew+tedge} {vdd} {t0+3*tref+tcode+0*tskew} {vdd} {t0+3*tref+tcode+0*tskew+tedge} 0)
vd1 d1 0 pwl(0 0 {t0+tref+tcode+1*tskew} 0 {t0+tref+tcode+1*tskew+tedge} {vdd} {t0+3*tref+tcode+1*tskew} {vdd} {t0+3*tref+tcode+1*tskew+tedge} 0)
vd2 d2 0 pwl(0 0 {t0+tref+tcode+2*tskew} 0 {t0+tref+tcode+2*tskew+tedge} {vdd} {t0+3*tref+tcode+2*tskew} {vdd} {t0+3*tref+tcode+2*tskew+tedge} 0)
vd3 d3 0 pwl(0 0 {t0+tref+tcode+3*tskew} 0 {t0+tref+tcode+3*tskew+tedge} {vdd} {t0+3*tref+tcode+3*tskew} {vdd} {t0+3*tref+tcode+3*tskew+tedge} 0)
vd4 d4 0 pwl(0 0 {t0+tref+tcode+4*tskew} 0 {t0+tref+tcode+4*tskew+tedge} {vdd} {t0+3*tref+tcode+4*tskew} {vdd} {t0+3*tref+tcode+4*tskew+tedge} 0)
vd5 d5 0 pwl(0 0 {t0+tref+tcode+5*tskew} 0 {t0+tref+tcode+5*tskew+tedge} {vdd} {t0+3*tref+tcode+5*tskew} {vdd} {t0+3*tref+tcode+5*tskew+tedge} 0)
vd6 d6 0 pwl(0 0 {t0+tref+tcode+6*tskew} 0 {t0+tref+tcode+6*tskew+tedge} {vdd} {t0+3*tref+tcode+6*tskew} {vdd} {t0+3*tref+tcode+6*tskew+tedge} 0)
vd7 d7 0 pwl(0 0 {t0+tref+tcode+7*tskew} 0 {t0+tref+tcode+7*tskew+tedge} {vdd} {t0+3*tref+tcode+7*tskew} {vdd} {t0+3*tref+tcode+7*tskew+tedge} 0)

Xdut out in d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 dtc
* detector input and wire
cload out 0 20f

.control
option method=trap
option reltol=1e-4
tran 1p 70n 0 10p
let vh = vsup/2
let dl = vector(5)
let nbad = 0
let j = 0
while j < 5
  let tlo = t0_cs + j*tref_cs - 2n
  * a failed meas keeps its old value: clear it first
  let dly = -1
  meas tran dly trig v(in) val=vh rise=1 td=$&tlo targ v(out) val=vh rise=1 td=$&tlo
  if dly <= 0
    let nbad = nbad + 1
  end
  if dly > 5n
    let nbad = nbad + 1
  end
  let dl[j] = dly*1e12
  let j = j + 1
end
let d0 = dl[1]
let range_ps = dl[3] - dl[1]
let settle_ps = dl[4] - dl[1]
echo "failed_edges = $&nbad"
if nbad = 0
  echo "delay0_ps = $&d0"
  echo "range_ps = $&range_ps"
  echo "settle_ps = $&settle_ps"
else
  echo "edges missed: no figures printed"
end
.endc
.end
