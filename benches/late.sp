* ECHTRA late: start-up with the references after the supply
* ==================================================================================================
* late.sp  Supply ramp, then vref and iref 20 us later
* ==================================================================================================

.include fixture.spice

* --------------------------------------------------------------------------------------------------
* Supply first, references late
* --------------------------------------------------------------------------------------------------
VDD   vdd   0 pwl(0 0 1u {vdd})
VREF  vref  0 pwl(0 0 20u 0 21u 1.2)
IREF  0     iref pwl(0 0 20u 0 21u 10u)
VT0   t0s   0 pwl(0 0 1u {vdd*bit0})
VT1   t1s   0 pwl(0 0 1u {vdd*bit1})
VT2   t2s   0 pwl(0 0 1u {vdd*bit2})
VT3   t3s   0 pwl(0 0 1u {vdd*bit3})
VT4   t4s   0 pwl(0 0 1u {vdd*bit4})
VT5   t5s   0 pwl(0 0 1u {vdd*bit5})
VPD   pds   0 0
VIN   src   cm 0

* Trapezoidal integration stops with 'timestep too small' at ss while every bias is off, so this
* bench integrates with gear, which has no such trouble and damps no mode that matters at 1 MHz.
.option method=gear reltol=1e-4

.control
save v(xdut.vb)
tran 2n 80u 0 10n
wrdata late.dat v(xdut.vb)
.endc
.end
