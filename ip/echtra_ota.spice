* ==================================================================================================
* echtra_ota.spice  Double-cascoded triode OTAs of G1 and G2
* ==================================================================================================
* Reed and Geiger, An Operational Transconductance Amplifier with Multiple-Inputs and a Wide Linear
* Range, sections The Cascode Circuit and The Multiple-Input OTA Structure.

.include echtra_element.spice

* --------------------------------------------------------------------------------------------------
* G1
* --------------------------------------------------------------------------------------------------
* Its mirror sets the 10 kHz gain (g1p/g1n) and sits outside the filter's loop, so it is drawn for
* matching: 80 um2 a device, 20 uA at gm/ID 9, |VGS| 0.66 V (pfet_01v8_lvt tt table, L 2, VSD 0.4).
* The wide cascodes run near weak inversion, so the diode-side one stays saturated at ff and 85 C
* and the mirror's ratio moves at most 0.3% over the corners.
.subckt echtra_ota inp inn out vb vbc vcp vdd vss
XEP  mir  inp vb vbc vss echtra_element
XEN  out  inn vb vbc vss echtra_element
XM4  pin  mir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XM5  pout mir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XM6  mir  vcp pin  vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
XM7  out  vcp pout vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
.ends echtra_ota

* --------------------------------------------------------------------------------------------------
* G2
* --------------------------------------------------------------------------------------------------
* Its mirror is inside the filter's loop, where its pole raises Q, so it is drawn small: 20 uA at
* gm/ID 9 (pfet_01v8_lvt tt table, L 1, VSD 0.4), pole near 60 MHz.
.subckt echtra_ota_fast inp inn out vb vbc vcp vdd vss
XEP  mir  inp vb vbc vss echtra_element
XEN  out  inn vb vbc vss echtra_element
XM4  pin  mir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 nf=1
XM5  pout mir vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 nf=1
XM6  mir  vcp pin  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 nf=1
XM7  out  vcp pout vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 nf=1
.ends echtra_ota_fast
