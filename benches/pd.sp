* ECHTRA pd: power-down current and wake-up
* ==================================================================================================
* pd.sp  Supply current in power-down, from 20 us
* ==================================================================================================

.include fixture.spice

* --------------------------------------------------------------------------------------------------
* Ramped supply and references, pd pulse
* --------------------------------------------------------------------------------------------------
VDD   vdd   0 pwl(0 0 1u {vdd})
VREF  vref  0 pwl(0 0 1u 1.2)
IREF  0     iref pwl(0 0 1u 10u)
VT0   t0s   0 pwl(0 0 1u {vdd*bit0})
VT1   t1s   0 pwl(0 0 1u {vdd*bit1})
VT2   t2s   0 pwl(0 0 1u {vdd*bit2})
VT3   t3s   0 pwl(0 0 1u {vdd*bit3})
VT4   t4s   0 pwl(0 0 1u {vdd*bit4})
VT5   t5s   0 pwl(0 0 1u {vdd*bit5})
VPD   pds   0 pwl(0 0 20u 0 20.1u {vdd})
VIN   src   cm 0

* Gear, as in late.sp: with every bias off, trapezoidal integration stalls at ss.
.option method=gear

.control
save i(VDD) i(VREF)
tran 10n 120u 0 50n
let supply = -i(VDD) - i(VREF)
wrdata pd.dat supply
.endc
.end
