* ==================================================================================================
* echtra.spice  ECHTRA top level with wire loads
* ==================================================================================================

.include echtra_core.spice
.include echtra_tune.spice
.include echtra_buf.spice

* --------------------------------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------------------------------
* 0.1 fF per um of planned route between blocks; benches/loop.sp places the same set. The core's
* own wiring of v1 and vo comes from its extraction.
.subckt echtra_wires vin vo vb vbc vcp iref vout vss
CWVIN  vin  vss 10f   $ 100 um, pin to G1
CWVO   vo   vss 10f   $ 100 um, core to buffer
CWVB   vb   vss 20f   $ 200 um, tuning to core
CWVBC  vbc  vss 20f   $ 200 um, tuning to core
CWVCP  vcp  vss 20f   $ 200 um, tuning to core
CWIREF iref vss 30f   $ 300 um, tuning bias to buffer
CWVOUT vout vss 10f   $ 100 um, buffer to pin
.ends echtra_wires

* --------------------------------------------------------------------------------------------------
* Top level
* --------------------------------------------------------------------------------------------------
.subckt echtra vin vout vref iref trim0 trim1 trim2 trim3 trim4 vdd vss
XCORE  vin v1 vo vb vbc vcp vdd vss echtra_core
XTUNE  vref iref trim0 trim1 trim2 trim3 trim4 vb vb vbc vcp vdd vss echtra_tune
XBUF   vo vout iref vdd vss echtra_buf
XWIRES vin vo vb vbc vcp iref vout vss echtra_wires
.ends echtra
