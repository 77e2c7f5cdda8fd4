* ==================================================================================================
* echtra_tune.spice  Tuning loop: divider, replica, op-amp and bias
* ==================================================================================================

.include echtra_divider.spice
.include echtra_opamp.spice

.subckt echtra_tune vref iref trim0 trim1 trim2 trim3 trim4 vb vbr vcp vdd vss

* --------------------------------------------------------------------------------------------------
* Trim divider
* --------------------------------------------------------------------------------------------------
* vp and vn sit at vcm +- dV/2, dV = 0.2 V at code 16 and 1.2% less a code
XDIV vref vp vn vcm trim0 trim1 trim2 trim3 trim4 vdd vss echtra_divider

* --------------------------------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------------------------------
* iref lands on a 10 uA unit that every nfet_01v8 W 8 L 2 on iref copies
* (gm/ID 13.3, vdsat 0.14 V, nfet_01v8 tt table, L 2, VDS 0.4)
XMB   iref iref vss vss sky130_fd_pr__nfet_01v8     w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* vcp: a diode at the mirrors' current density (gm/ID 9.6, pfet_01v8_lvt tt table, L 1) less
* 10 uA through Rcp, so the cascoded mirrors keep about 0.27 V across their lower devices
XMCP  ca   ca   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 nf=1
XRCP  ca   vcp  vss     sky130_fd_pr__res_high_po_0p35 l=30
XMCS  vcp  iref vss vss sky130_fd_pr__nfet_01v8     w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* Iref' = 2/3 of a unit into X; the filter's G follows Iref'/dV
* units at gm/ID 4.4 (pfet_01v8_lvt tt table, L 4, VSD 0.9), deep in strong inversion for matching
XMRS  rs   iref vss vss sky130_fd_pr__nfet_01v8     w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMRD1 rs   rs   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  nf=1
XMRD2 rs   rs   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  nf=1
XMRD3 rs   rs   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  nf=1
XMRO1 x    rs   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  nf=1
XMRO2 x    rs   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  nf=1

* --------------------------------------------------------------------------------------------------
* Replica pair
* --------------------------------------------------------------------------------------------------
* elements equal to those of G1 and G2, so g tracks the filter's G
* The cascode gates come in on vbr, joined to vb at the top level, so the loop can be broken there.
XR1N  srn  vn   vss vss sky130_fd_pr__nfet_01v8_lvt w=4  l=4 ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1
XR2N  rmir vbr  srn vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 nf=1
XR1P  srp  vp   vss vss sky130_fd_pr__nfet_01v8_lvt w=4  l=4 ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1
XR2P  x    vbr  srp vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 nf=1

* mirror at the main mirror's density, 125 um2 a device for matching
* (gm/ID 10, vdsat 0.18 V, pfet_01v8_lvt tt table, L 2, VSD 0.4)
XR3   rpin rmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
XR4   rpo  rmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=1
XR5   rmir vcp  rpin vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XR6   x    vcp  rpo  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* --------------------------------------------------------------------------------------------------
* Loop
* --------------------------------------------------------------------------------------------------
* X returns to its own 5/6 divider of six 50 kOhm units. Tied to the trim divider's vcm, the
* error current of X would shift vp and vn apart and close a positive loop through dV.
XRM1  vref  vcmx vss    sky130_fd_pr__res_high_po_0p35 l=49.3
XRM2  vcmx  xm2  vss    sky130_fd_pr__res_high_po_0p35 l=49.3
XRM3  xm2   xm3  vss    sky130_fd_pr__res_high_po_0p35 l=49.3
XRM4  xm3   xm4  vss    sky130_fd_pr__res_high_po_0p35 l=49.3
XRM5  xm4   xm5  vss    sky130_fd_pr__res_high_po_0p35 l=49.3
XRM6  xm5   vss  vss    sky130_fd_pr__res_high_po_0p35 l=49.3

* Rx keeps X from being a second integrator; about 20 kOhm
XRX   x    vcmx vss     sky130_fd_pr__res_high_po_0p35 l=20
XOP   x    vcmx vb  iref vdd vss echtra_opamp

.ends echtra_tune
