* ECHTRA noise: integrated output noise and dynamic range
* ==================================================================================================
* noise.sp  Output noise from 1 kHz to 10 MHz
* ==================================================================================================

.include fixture.spice
.include supplies.spice
VIN   src   cm dc 0 ac 1

.control
* the summary count of 1 makes ngspice keep each device's integrated share
noise v(vout) VIN dec 20 1k 10meg 1
setplot noise2
print all > noise.txt
.endc
.end
