lane_check bench: the lanes' samplers (lane_load) against their linear stand-in lane_rc, 1 to 5 GHz
.include $ROOT/benches/lane_load.sp
.include $ROOT/benches/lane_rc.sp
Vl vddl 0 {vddh}
* phase buffer output common level, about vddh - 0.09 V
Vcm cm 0 {vddh-0.09}
Vap ap cm dc 0 ac 0.5
Van an cm dc 0 ac -0.5
Vsp ap lp 0
Vsn an ln 0
xll lp ln vddl 0 lane_load
Vfp ap fp 0
Vfn an fn 0
xfix fp fn vddl 0 lane_rc
.control
op
ac lin 5 1e9 5e9
let yd = i(vsp)/(v(ap)-v(an))
let yf = i(vfp)/(v(ap)-v(an))
* admittances, capacitance in fF and loss in uS
let cdr = real(imag(yd)/(2*pi*frequency)*1e15)
let cfr = real(imag(yf)/(2*pi*frequency)*1e15)
let gd = real(yd)*1e6
let gf = real(yf)*1e6
* per side, from the differential admittance; the stand-in was fitted at tt
let c_lanes_ff = 2*cdr[2]
let c_err_pct = 100*vecmax(abs(cdr - cfr)/cdr)
let g_err_us = 2*vecmax(abs(gd - gf))
print c_lanes_ff c_err_pct g_err_us
.endc
.end
