* ECHTRA core: cutoff at the core's output
* ==================================================================================================
* core.sp  Small-signal response from vin to vo
* ==================================================================================================

.include fixture.spice
.include supplies.spice
VIN   src   cm dc 0 ac 1

.control
ac dec 100 1k 100meg
wrdata core.dat v(xdut.vo)
.endc
.end
