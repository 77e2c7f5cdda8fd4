* ==================================================================================================
* echtra_opamp.spice  Two-stage Miller op-amp of the tuning loop
* ==================================================================================================

.subckt echtra_opamp inp inn out vbl nbias pre hold holdb vdd vss

* --------------------------------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------------------------------
* 1.25 uA a side in moderate inversion, 0.5 uA a square (nfet_01v8_lvt, L 8): gm near 22 uS puts
* the loop's crossover at 0.17 to 0.61 MHz with the 10 pF Miller capacitor, and its VGS is low enough
* that the tail keeps its margin with the input common mode at rmir, lowest at ss and code 63.
* 160 um2 a side and the 64 um2 loads hold the offset, which Rx turns into a G error, near 0.8 mV.
XM1A  d1   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XM1B  d1   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XM2A  o1   inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XM2B  o1   inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* 5 uA a square (pfet_01v8_lvt, L 16); in strong inversion the load adds little offset
XM3   d1   d1   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM4   o1   d1   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* one vbl unit, 2.5 uA
XMT   tail vbl  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* --------------------------------------------------------------------------------------------------
* Second stage
* --------------------------------------------------------------------------------------------------
* 25 uA at the load's density, so o1 sits at d1 (no systematic offset): the sink's 30 uA less the
* 5 uA that vbc returns into vb
XM6A  out  o1   s6   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XM6B  out  o1   s6   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XM6C  out  o1   s6   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XM6D  out  o1   s6   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XM6E  out  o1   s6   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* off while hold is asserted, so the preset output stage does not run into vb's clamp
XM6S  s6   hold vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* twelve self-cascoded bias units, 30 uA; their output resistance keeps the second stage's gain
XM7A  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7B  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7C  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7D  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7E  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7F  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7G  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7H  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7I  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7J  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7K  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7L  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8A  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8B  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8C  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8D  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8E  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8F  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8G  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8H  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8I  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8J  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8K  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8L  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Hold sets o1 to pre, a diode at the output stage's density, so the Miller capacitor keeps
* about its working charge while vb is held at vss. Released, the loop then slews vb alone, not
* the 1.5 V that o1 at vdd would leave on the capacitor, which the tail would take 7 us to move.
XMHN  o1   hold  pre  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMHP  o1   holdb pre  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* --------------------------------------------------------------------------------------------------
* Compensation
* --------------------------------------------------------------------------------------------------
* Rz near 1/gm6 moves the right-half-plane zero out of the loop's band
XCC   oc   out  sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XRZ   o1   oc   vss sky130_fd_pr__res_high_po_0p35 l=2

.ends echtra_opamp
