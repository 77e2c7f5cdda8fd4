* ==================================================================================================
* echtra_tune.spice  Tuning loop: divider, replica, op-amp and bias
* ==================================================================================================

.include echtra_divider.spice
.include echtra_opamp.spice
.include echtra_element.spice

.subckt echtra_tune vref iref trim0 trim1 trim2 trim3 trim4 vb vbr vbc vcp vdd vss

* --------------------------------------------------------------------------------------------------
* Trim divider
* --------------------------------------------------------------------------------------------------
* vp and vn sit at vcm +- dV/2, 1.6% a code
XDIV  vref vp vn vcm trim0 trim1 trim2 trim3 trim4 vdd vss echtra_divider

* --------------------------------------------------------------------------------------------------
* Upper cascode bias
* --------------------------------------------------------------------------------------------------
* twelve 25 kOhm units from vref, apart from the trim divider so nothing loads its taps
XRD1   vref  vcbx vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD2   vcbx  vcmx vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD3   vcmx  xm3  vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD4   xm3   xm4  vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD5   xm4   xm5  vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD6   xm5   xm6  vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD7   xm6   xm7  vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD8   xm7   xm8  vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD9   xm8   xm9  vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD10 xm9   xm10 vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD11 xm10  xm11 vss  sky130_fd_pr__res_high_po_0p35 l=24.15
XRD12 xm11  vss  vss  sky130_fd_pr__res_high_po_0p35 l=24.15

* vbc, 1.1 V from 11/12 of vref, keeps 0.15 V over M2's saturation at ss, 85 C and code 0.
* It carries gate current only, so 200 kOhm and 1 pF keep the outputs' coupling off the divider.
XRF1  vcbx  vf1  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
XRF2  vf1   vf2  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
XRF3  vf2   vf3  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
XRF4  vf3   vbc  vss  sky130_fd_pr__res_high_po_0p35 l=49.3
XCF   vbc   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* --------------------------------------------------------------------------------------------------
* Bias from iref
* --------------------------------------------------------------------------------------------------
* wide-swing reference, three units under three cascodes: the lower drains sit at vbc - VGSc.
* Units of 32 um2 at gm/ID 8 (nfet_01v8 tt table, L 8, VDS 0.4), because Iref' sets G directly.
XMB1  nb1  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMB2  nb1  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMB3  nb1  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMC1  iref vbc  nb1  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMC2  iref vbc  nb1  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMC3  iref vbc  nb1  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Iref' = 2 iref sunk from X by six units at the reference's drain voltage
XMO1  nb2  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMO2  nb2  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMO3  nb2  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMO4  nb2  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMO5  nb2  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMO6  nb2  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMD1  x    vbc  nb2  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMD2  x    vbc  nb2  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMD3  x    vbc  nb2  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMD4  x    vbc  nb2  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMD5  x    vbc  nb2  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMD6  x    vbc  nb2  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* vcp: a diode at five times the mirrors' density less 10 uA through 5 kOhm. The lower mirror
* devices then keep 0.28 to 0.33 V (about vdsat + 0.08 V) from ss to ff, where the low pfet_01v8_lvt
* threshold leaves the diode-side cascode little room
XMCP  ca   ca   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XRCP  ca   vcp  vss      sky130_fd_pr__res_high_po_0p35 l=4
XMCSA vcp  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMCSB vcp  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMCSC vcp  iref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* --------------------------------------------------------------------------------------------------
* Replica
* --------------------------------------------------------------------------------------------------
* two copies of the OTA's element on each side; the cascode gates come in on vbr, joined to vb at
* the top level, so the loop can be broken there

* non-inverting side at vp, under the mirror's diode; inverting side at vn, drawn from X
XRPA  rmir vp vbr vbc vss echtra_element
XRPB  rmir vp vbr vbc vss echtra_element
XRNA  x    vn vbr vbc vss echtra_element
XRNB  x    vn vbr vbc vss echtra_element

* mirror at the OTA's density, 720 um2 a device for matching
* (gm/ID 9, pfet_01v8_lvt tt table, L 4, VSD 0.4)
XRL1A rpin rmir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1
XRL1B rpin rmir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1
XRL2A rpo  rmir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1
XRL2B rpo  rmir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1
XRC1A rmir vcp  rpin vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 nf=1
XRC1B rmir vcp  rpin vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 nf=1
XRC2A x    vcp  rpo  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 nf=1
XRC2B x    vcp  rpo  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 nf=1

* --------------------------------------------------------------------------------------------------
* Loop
* --------------------------------------------------------------------------------------------------
* The op-amp holds X at the replica mirror's diode node rmir, and Rx returns X there, so both
* sides of that mirror sit at one drain voltage at every corner. Rx keeps X from being a second
* integrator, and at 60 kOhm holds the op-amp offset's share of Iref' near 0.2%.
XRX   x    rmir vss      sky130_fd_pr__res_high_po_0p35 l=59.3
XOP   rmir x    vb  iref vdd vss echtra_opamp

.ends echtra_tune
