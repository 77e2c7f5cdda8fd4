* ECHTRA refs: supply current with a reference missing or late
* ==================================================================================================
* refs.sp  Settled supply current with each reference missing, and with vref late
* ==================================================================================================

.include fixture.spice

* --------------------------------------------------------------------------------------------------
* Ramped supply, references switched by parameter
* --------------------------------------------------------------------------------------------------
.param vref_on = 1
.param iref_on = 1
.param vref_delay = 0
VDD   vdd   0 pwl(0 0 1u {vdd})
VREF  vref  0 pwl(0 0 {vref_delay + 1n} 0 {vref_delay + 1u} {1.2*vref_on})
IREF  0     iref pwl(0 0 1u {10u*iref_on})
VT0   t0s   0 pwl(0 0 1u {vdd*bit0})
VT1   t1s   0 pwl(0 0 1u {vdd*bit1})
VT2   t2s   0 pwl(0 0 1u {vdd*bit2})
VT3   t3s   0 pwl(0 0 1u {vdd*bit3})
VT4   t4s   0 pwl(0 0 1u {vdd*bit4})
VT5   t5s   0 pwl(0 0 1u {vdd*bit5})
VPD   pds   0 0
VIN   src   cm 0

* Gear, as in late.sp: with every bias off, trapezoidal integration stalls at ss.
.option method=gear

.control
save i(VDD) i(VREF)

* alterparam takes effect at the next reset

* supply current: vdd and vref together, over the last 20 us of 100 us
tran 10n 100u 0 50n
let supply = -i(VDD) - i(VREF)
meas tran normal_a avg supply from=80u to=100u
let i_normal_ua = 1e6*normal_a
print i_normal_ua

alterparam vref_on = 0
reset
tran 10n 100u 0 50n
let supply = -i(VDD) - i(VREF)
meas tran vref_missing_a avg supply from=80u to=100u
let i_vref_missing_ua = 1e6*vref_missing_a
print i_vref_missing_ua

alterparam vref_on = 1
alterparam iref_on = 0
reset
tran 10n 100u 0 50n
let supply = -i(VDD) - i(VREF)
meas tran iref_missing_a avg supply from=80u to=100u
let i_iref_missing_ua = 1e6*iref_missing_a
print i_iref_missing_ua

* vref 20 us after the supply: the current before it arrives, and after
alterparam iref_on = 1
alterparam vref_delay = 20e-6
reset
tran 10n 100u 0 50n
let supply = -i(VDD) - i(VREF)
meas tran vref_late_a avg supply from=10u to=20u
meas tran vref_after_a avg supply from=90u to=100u
let i_vref_late_ua = 1e6*vref_late_a
let i_vref_after_ua = 1e6*vref_after_a
print i_vref_late_ua i_vref_after_ua
.endc
.end
