* ECHTRA tran: third harmonic and power
* ==================================================================================================
* tran.sp  200 kHz sine of 400 mVpp from the operating point
* ==================================================================================================

.include fixture.spice
.include supplies.spice
VIN   src   cm dc 0 sin(0 0.2 200k)

.control
save v(vout) v(xdut.vo) v(vdd) v(vref) v(iref) v(t0s) v(t1s) v(t2s) v(t3s) v(t4s) v(t5s) v(pds)
+ i(VDD) i(VREF) i(VT0) i(VT1) i(VT2) i(VT3) i(VT4) i(VT5) i(VPD)
tran 2n 25u 0 5n
wrdata tran.dat v(vout) v(xdut.vo)

let power = -v(vdd)*i(VDD) - v(vref)*i(VREF) + v(iref)*10u - v(t0s)*i(VT0) - v(t1s)*i(VT1) - v(t2s)*i(VT2) - v(t3s)*i(VT3) - v(t4s)*i(VT4) - v(t5s)*i(VT5) - v(pds)*i(VPD)
meas tran power_w avg power from=15u to=25u
let power_mw = power_w*1e3
print power_mw

.endc
.end
