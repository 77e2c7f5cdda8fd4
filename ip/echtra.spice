* ==================================================================================================
* echtra.spice  ECHTRA top level with wire loads
* ==================================================================================================

.include echtra_core.spice
.include echtra_tune.spice
.include echtra_buf.spice

.subckt echtra vin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd vss

* --------------------------------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------------------------------
XCORE vin v1 vo vb vcp vdd vss echtra_core
XTUNE vref iref trim0 trim1 trim2 trim3 trim4 vb vb vcp vdd vss echtra_tune
XBUF  vo vout iref vdd vss echtra_buf

* --------------------------------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------------------------------
* 0.1 fF per um of planned route; removed from a net once its block is extracted
CWVIN  vin  vss 10f   $ 100 um, pin to G1
CWV1   v1   vss 15f   $ 150 um, G1 to C1 and G2
CWVO   vo   vss 25f   $ 250 um, G2 to C2, G1, G2 and buffer
CWVB   vb   vss 20f   $ 200 um, tuning to core
CWVCP  vcp  vss 20f   $ 200 um, tuning to core
CWIREF iref vss 30f   $ 300 um, tuning bias to buffer
CWVOUT vout vss 10f   $ 100 um, buffer to pin

.ends echtra
