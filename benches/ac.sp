* ECHTRA ac: cutoff and gain at 10 kHz
* ==================================================================================================
* ac.sp  Small-signal response from vin to vout
* ==================================================================================================

.include fixture.spice
.include supplies.spice
VIN   src   cm dc 0 ac 1

.control
ac dec 100 1k 100meg
wrdata ac.dat v(vout) v(xdut.vo)
.endc
.end
