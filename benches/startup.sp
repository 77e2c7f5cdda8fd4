* ECHTRA startup: supply ramp of 1 us
* ==================================================================================================
* startup.sp  vb, vout, hold and supply current from a 1 us ramp
* ==================================================================================================

.include fixture.spice
.param ramp = 1u
.include ramp.spice

* vb is read to 0.1% (about 0.6 mV), the size of the default reltol
.option method=gear reltol=1e-4

.control
save v(xdut.vb) v(vout) v(xdut.hold) i(VDD) i(VREF)
tran 5n 80u 0 20n
let supply = -i(VDD) - i(VREF)
wrdata startup.dat v(xdut.vb) v(vout) v(xdut.hold) supply
.endc
.end
