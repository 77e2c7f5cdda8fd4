* ECHTRA loop: phase margin of the tuning loop
* ==================================================================================================
* loop.sp  Loop gain broken at vb by voltage and current injection
* ==================================================================================================

.include ../ip/echtra.spice
.include pins.spice
.include supplies.spice
VIN   src   cm 0

* --------------------------------------------------------------------------------------------------
* Top level, opened between vb and the replica cascodes
* --------------------------------------------------------------------------------------------------
* the blocks of ip/echtra.spice, with its wire loads
XCORE  vin v1 vo vb vbc vcp hold vdd 0 echtra_core
XTUNE  vref iref pd trim0 trim1 trim2 trim3 trim4 trim5 vb vbr vbc vcp vbl vcmo hold vdd 0
+ echtra_tune
XBUF   vo vout vbl hold dnw vdd 0 echtra_buf
XWIRES vin vo vb vbc vcp vbl hold vout vcmo dnw vdd 0 echtra_wires

* --------------------------------------------------------------------------------------------------
* Injection
* --------------------------------------------------------------------------------------------------
VINJ  vbr   vb  dc 0 ac 1
IINJ  0     vb  dc 0 ac 0

.control
* Middlebrook's voltage and current ratios, combined so neither side's impedance matters
ac dec 40 100 1g
let tv = -v(vb)/v(vbr)
alter @VINJ[acmag] = 0
alter @IINJ[acmag] = 1
ac dec 40 100 1g
let iload = -i(VINJ)
let ti = (1 - iload)/iload
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=100
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
