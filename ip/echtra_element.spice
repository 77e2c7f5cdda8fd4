* ==================================================================================================
* echtra_element.spice  Double-cascoded triode element
* ==================================================================================================
* The filter's OTAs and the tuning loop's replica are built from this one element, drawn as the
* fingers below, so the replica sees every narrow-width and layout effect that the filter does.

.subckt echtra_element top in vb vbc vss

* triode input, 2.64/2.4 in two fingers: g = beta*Vds1 near 38 uS at Vds1 0.16 V (tt). Its
* gate-drain capacitance in triode puts a right-half-plane zero at g/Cgd1, near 240 MHz, so its
* area is kept small: at 4/4 (zero near 95 MHz) its lag raised Q by 0.02, and Q's spread.
XM1A s    in  vss vss sky130_fd_pr__nfet_01v8_lvt w=1.32 l=2.4 ad=0.2838 as=0.2838 pd=1.75 ps=1.75 nf=1
XM1B s    in  vss vss sky130_fd_pr__nfet_01v8_lvt w=1.32 l=2.4 ad=0.2838 as=0.2838 pd=1.75 ps=1.75 nf=1

* Vds1 = vb - VGS2, 64/1.4 in four fingers: 20 uA near weak inversion (nfet_01v8_lvt tt table,
* L 1 and 2, VDS 0.2). Its threshold mismatch over Vds1 is a large share of the element's g error, so
* it is drawn at twice the area that its bias needs. Four times would lower the pole at s and add
* Q spread.
XM2A c    vb  s   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1.4 ad=3.44 as=3.44 pd=16.43 ps=16.43 nf=1
XM2B c    vb  s   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1.4 ad=3.44 as=3.44 pd=16.43 ps=16.43 nf=1
XM2C c    vb  s   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1.4 ad=3.44 as=3.44 pd=16.43 ps=16.43 nf=1
XM2D c    vb  s   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1.4 ad=3.44 as=3.44 pd=16.43 ps=16.43 nf=1

* The upper cascode, 20/0.5 in four fingers, holds c at vbc - VGS3, so Vds1 no longer follows
* the drain.
XM3A top  vbc c   vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.075 as=1.075 pd=5.43 ps=5.43 nf=1
XM3B top  vbc c   vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.075 as=1.075 pd=5.43 ps=5.43 nf=1
XM3C top  vbc c   vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.075 as=1.075 pd=5.43 ps=5.43 nf=1
XM3D top  vbc c   vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.075 as=1.075 pd=5.43 ps=5.43 nf=1

.ends echtra_element
