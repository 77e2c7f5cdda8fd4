* ECHTRA startup_slow: supply ramp of 100 us
* ==================================================================================================
* startup_slow.sp  vb, vout, hold and supply current from a 100 us ramp
* ==================================================================================================

.include fixture.spice
.param ramp = 100u
.include ramp.spice

.option method=gear reltol=1e-4

.control
save v(xdut.vb) v(vout) v(xdut.hold) i(VDD) i(VREF)
tran 20n 180u 0 50n
let supply = -i(VDD) - i(VREF)
wrdata startup_slow.dat v(xdut.vb) v(vout) v(xdut.hold) supply
.endc
.end
