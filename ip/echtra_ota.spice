* ==================================================================================================
* echtra_ota.spice  Two-input triode-cascode OTA
* ==================================================================================================
* Reed and Geiger, An Operational Transconductance Amplifier with Multiple-Inputs and a Wide Linear
* Range, sections The Cascode Circuit and The Multiple-Input OTA Structure.

.subckt echtra_ota inp inn out vb vcp vdd vss

* --------------------------------------------------------------------------------------------------
* Triode elements
* --------------------------------------------------------------------------------------------------
* gm 54 uS at VGS 1.0 V, VDS 0.2 V (nfet_01v8_lvt tt table, L 4); under the cascode Vds1 is
* 0.17 V and the element gives 37 uS. 16 um2 a device for flicker noise and replica matching.

* non-inverting element, current mirrored to the output
XM1P sp   inp vss vss sky130_fd_pr__nfet_01v8_lvt w=4  l=4 ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1
* cascodes: 20 uA at gm/ID 20, vdsat 0.07 V (nfet_01v8_lvt tt table, L 1, VDS 0.9)
XM2P mir  vb  sp  vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 nf=1

* inverting element, drawn from the output
XM1N sn   inn vss vss sky130_fd_pr__nfet_01v8_lvt w=4  l=4 ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1
XM2N out  vb  sn  vss sky130_fd_pr__nfet_01v8_lvt w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 nf=1

* --------------------------------------------------------------------------------------------------
* Wide-swing cascoded PMOS mirror
* --------------------------------------------------------------------------------------------------
* 21 uA at gm/ID 9.2, |VGS| 0.66 V, vdsat 0.19 V (pfet_01v8_lvt tt table, L 1, VSD 0.4)
* lvt keeps mir high enough for the element cascode at ss and -40 C
XM3  pin  mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XM4  pout mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* cascodes at vcp hold 0.25 V across the mirror pair
XM5  mir  vcp pin  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XM6  out  vcp pout vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

.ends echtra_ota
