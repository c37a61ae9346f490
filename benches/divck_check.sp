divck_check bench: the divider's clock input against its fixture divck_load, 1 to 5 GHz
.include $ROOT/benches/divck_load.sp
Vh vddh 0 {vddh}
Vd vdd 0 {vdd}
Iib vddh ib 50u
* common level of divbuf's outputs, about vddh - 0.14 V
Vcm cm 0 {vddh-0.14}
* the clock held at its high state, so the latches rest at a definite point
Vap ap cm dc 0.1 ac 0.5
Van an cm dc -0.1 ac -0.5
Vsp ap ckp 0
Vsn an ckn 0
xdiv div_out ck8 ckp ckn 0 0 0 0 0 ib vddh vdd 0 div
Vfp ap fp 0
Vfn an fn 0
xfix fp fn vddh 0 divck_load
.options rshunt=1e12
.control
op
ac lin 5 1e9 5e9
let yd = i(vsp)/(v(ap)-v(an))
let yf = i(vfp)/(v(ap)-v(an))
* admittances, capacitance in fF and loss in uS
let cd = imag(yd)/(2*pi*frequency)*1e15
let cf = imag(yf)/(2*pi*frequency)*1e15
let gd = real(yd)*1e6
let gf = real(yf)*1e6
* per side, from the differential admittance
let dc = 2*abs(real(cd) - real(cf))
let dg = 2*abs(gd - gf)
let c_div_ff = 2*real(cd[2])
let c_fixture_ff = 2*real(cf[2])
let c_err_ff = vecmax(dc)
let g_err_us = vecmax(dg)
print c_div_ff c_fixture_ff c_err_ff g_err_us
.endc
.end
