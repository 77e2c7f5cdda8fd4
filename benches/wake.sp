* ECHTRA wake: wake-up after a long power-down
* ==================================================================================================
* wake.sp  From the powered-down operating point, pd falling at 5 us
* ==================================================================================================

.include fixture.spice

* --------------------------------------------------------------------------------------------------
* Steady supply and references, pd high from the start
* --------------------------------------------------------------------------------------------------
VDD   vdd   0 {vdd}
VREF  vref  0 1.2
IREF  0     iref 10u
VT0   t0s   0 {vdd*bit0}
VT1   t1s   0 {vdd*bit1}
VT2   t2s   0 {vdd*bit2}
VT3   t3s   0 {vdd*bit3}
VT4   t4s   0 {vdd*bit4}
VT5   t5s   0 {vdd*bit5}
VPD   pds   0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
VIN   src   cm 0

* The run starts from the operating point with pd high, as after a power-down of any length, so
* nothing stored on a capacitor survives that leakage would undo.
.option method=gear reltol=1e-4

.control
op
let op_hold_v = v(xdut.hold)
let op_supply_ua = 1e6*(-i(VDD) - i(VREF))
print op_hold_v op_supply_ua

save v(xdut.vb) v(xdut.vo) v(vout) v(xdut.hold)
tran 5n 60u 0 20n
wrdata wake.dat v(xdut.vb) v(xdut.vo) v(vout) v(xdut.hold)
.endc
.end
