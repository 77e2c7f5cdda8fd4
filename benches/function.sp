* ECHTRA function: start-up and channel selection
* ==================================================================================================
* function.sp  Supply ramp, then a 200 kHz tone beside a 4 MHz blocker
* ==================================================================================================

.include fixture.spice

* --------------------------------------------------------------------------------------------------
* Ramped supply and references
* --------------------------------------------------------------------------------------------------
* every source rises with the supply over 1 us, so no pin is driven above an unpowered rail
VDD   vdd   0 pwl(0 0 1u {vdd})
VREF  vref  0 pwl(0 0 1u 1.2)
IREF  0     iref pwl(0 0 1u 10u)
VT0   t0s   0 pwl(0 0 1u {vdd*bit0})
VT1   t1s   0 pwl(0 0 1u {vdd*bit1})
VT2   t2s   0 pwl(0 0 1u {vdd*bit2})
VT3   t3s   0 pwl(0 0 1u {vdd*bit3})
VT4   t4s   0 pwl(0 0 1u {vdd*bit4})
VT5   t5s   0 pwl(0 0 1u {vdd*bit5})
VPD   pds   0 0

* --------------------------------------------------------------------------------------------------
* Two tones of 200 mVpp
* --------------------------------------------------------------------------------------------------
VTONE src   mix sin(0 0.1 200k)
VBLK  mix   cm  sin(0 0.1 4meg)

.control
save v(vout) v(xdut.vb)
tran 2n 60u 0 5n
wrdata function.dat v(vout) v(xdut.vb)
.endc
.end
