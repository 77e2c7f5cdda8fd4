* ==================================================================================================
* echtra_element.spice  Double-cascoded triode element
* ==================================================================================================
* The filter's OTAs and the tuning loop's replica are built from this one element, drawn as the
* fingers below, so the replica sees every narrow-width and layout effect that the filter does.

.subckt echtra_element top in vb vbc vss

* triode input, 3/3 in two fingers: gm 54 uS at VGS 1.0 V, VDS 0.2 V (nfet_01v8_lvt tt table,
* L 4, same W/L); 9 um2 keeps its gate capacitance at vo near 75 fF
XM1A s    in  vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.43 as=0.43 pd=2.43 ps=2.43 nf=1
XM1B s    in  vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.43 as=0.43 pd=2.43 ps=2.43 nf=1

* Vds1 = vb - VGS2, 45/1 in four fingers: 24 uA at gm/ID 19, vdsat 0.08 V (nfet_01v8_lvt tt
* table, L 1, VDS 0.4); longer, its gate capacitance would raise Q by about 1.5%
XM2A c    vb  s   vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=1 ad=2.4188 as=2.4188 pd=11.68 ps=11.68 nf=1
XM2B c    vb  s   vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=1 ad=2.4188 as=2.4188 pd=11.68 ps=11.68 nf=1
XM2C c    vb  s   vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=1 ad=2.4188 as=2.4188 pd=11.68 ps=11.68 nf=1
XM2D c    vb  s   vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=1 ad=2.4188 as=2.4188 pd=11.68 ps=11.68 nf=1

* The upper cascode, 20/0.5 in four fingers, holds c at vbc - VGS3, so Vds1 no longer follows
* the drain.
XM3A top  vbc c   vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.075 as=1.075 pd=5.43 ps=5.43 nf=1
XM3B top  vbc c   vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.075 as=1.075 pd=5.43 ps=5.43 nf=1
XM3C top  vbc c   vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.075 as=1.075 pd=5.43 ps=5.43 nf=1
XM3D top  vbc c   vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.075 as=1.075 pd=5.43 ps=5.43 nf=1

.ends echtra_element
