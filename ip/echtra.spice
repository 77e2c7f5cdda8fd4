* ==================================================================================================
* echtra.spice  ECHTRA top level with wire loads
* ==================================================================================================

.include echtra_core.spice
.include echtra_tune.spice
.include echtra_buf.spice

* --------------------------------------------------------------------------------------------------
* Wire and junction loads
* --------------------------------------------------------------------------------------------------
* 0.1 fF per um of planned route between blocks; benches/loop.sp places the same set. The core's
* own wiring of v1 and vo comes from its extraction.
.subckt echtra_wires vin vo vb vbc vcp vbl hold vout vcmo dnw vdd vss
CWVIN  vin  vss 10f   $ 100 um, pin to G1
CWVO   vo   vss 10f   $ 100 um, core to buffer
CWVB   vb   vss 20f   $ 200 um, tuning to core
CWVBC  vbc  vss 20f   $ 200 um, tuning to core
CWVCP  vcp  vss 20f   $ 200 um, tuning to core
CWVBL  vbl  vss 30f   $ 300 um, tuning bias to buffer
CWHOLD hold vss 30f   $ 300 um, tuning to core and buffer
CWVOUT vout vss 10f   $ 100 um, buffer to pin
CWVCMO vcmo vss 10f   $ 100 um, tuning to pin

* The follower's p-well sits at vout inside a deep n-well that is tied to the follower's drain
* (dnw), which the cascode holds 0.20 to 0.24 V above vout. Their junction, 14 um x 14 um, was
* 52 to 77 fF at 1.3 V of reverse bias and is estimated at 70 to 105 fF at that smaller bias. The
* deep n-well, about 16 um x 26 um around both p-wells, meets the substrate at 0.5 to 1.1 V of
* reverse bias, 70 to 110 fF by the kit's ps2dn parameters. They stand here as capacitances,
* because a leaf schematic holds kit devices only and the kit's pw2dn diode steps the output by
* 15 mV each half cycle in ngspice at time steps below 1 ns.
CPWDN  vout dnw  89f
CDNW   dnw  vss  90f
.ends echtra_wires

* --------------------------------------------------------------------------------------------------
* Top level
* --------------------------------------------------------------------------------------------------
.subckt echtra vin vout vcmo vref iref pd trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
XCORE  vin v1 vo vb vbc vcp hold vdd vss echtra_core
XTUNE  vref iref pd trim0 trim1 trim2 trim3 trim4 trim5 vb vb vbc vcp vbl vcmo hold vdd vss
+ echtra_tune
XBUF   vo vout vbl hold dnw vdd vss echtra_buf
XWIRES vin vo vb vbc vcp vbl hold vout vcmo dnw vdd vss echtra_wires
.ends echtra
