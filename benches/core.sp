* ECHTRA core: cutoff at the core's output
* ==================================================================================================
* core.sp  Small-signal response from vin to vo
* ==================================================================================================

.include fixture.spice
.include supplies.spice
VIN   src   0 dc 1.0 ac 1

.control
ac dec 100 1k 100meg
wrdata core.dat v(xdut.vo)
.endc
.end
