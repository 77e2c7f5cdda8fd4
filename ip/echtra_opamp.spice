* ==================================================================================================
* echtra_opamp.spice  Two-stage op-amp of the tuning loop
* ==================================================================================================

.subckt echtra_opamp inp inn out vbl nbias pre hold holdb vdd vss

* --------------------------------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------------------------------
* About 0.6 uA a side, so the loop crosses at 0.2 to 0.43 MHz with the 5 pF XCC. The input common
* mode is rmir, lowest at ss. Offset sigma of the whole op-amp is 1.25 mV (the mismatch record, 60
* seeds at tt, schematic), mostly from the loads, which also carry the buffer current. The offset
* moves G by 0.64% a millivolt (see Rx in the tuning block), so about 0.8% of G's sigma.
XM1A  d1   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XM1B  d1   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XM2A  o1p  inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XM2B  o1p  inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* pair and buffer current (2.3 uA at tt) at the output device's density, so o1 sits at d1
XM3   d1   d1   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XM4   o1   d1   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* half a vbl unit, 1.1 uA at tt
XMT   tm   vbl  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* While hold is asserted the inputs sit apart, and the pair would sink its whole tail from o1
* against the preset's 0.31 uA. holdb cuts the tail then, and also the o1 side's drains, because
* the floating tail would let current run from d1 through both devices into o1.
XWT   tail holdb tm   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XWD   o1p  holdb o1   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* --------------------------------------------------------------------------------------------------
* Current buffers
* --------------------------------------------------------------------------------------------------
* Common-gate devices on iref into resistor sinks, 1.5 to 2.0 uA each over the corners. co takes
* the compensation current at low impedance and is referred to vss. Each buffer must carry more
* than the tail, or o1 runs away while vb slews and vb overshoots after hold is released. The d1
* copy keeps the load currents equal. holdb cuts both while hold is asserted, in power-down too,
* because the o1 buffer would otherwise pull o1 far below the preset, whose diode takes 0.31 uA.
XMCD  d1   nbias cd   vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XMCO  o1   nbias co   vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
XRCD  cd   cdw  vss      sky130_fd_pr__res_high_po_0p35 l=160
XRCO  co   cow  vss      sky130_fd_pr__res_high_po_0p35 l=160
XWCD  cdw  holdb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XWCO  cow  holdb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* --------------------------------------------------------------------------------------------------
* Output stage
* --------------------------------------------------------------------------------------------------
* 5 uA, the sink's 10 uA less the 5 uA that vbc returns into vb. At the preset's level, a little
* denser than its working point, it sources more than the sink when hold is released, so vb starts
* to rise at once.
XM6A  out  o1   s6   vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* off while hold is asserted, so the preset output stage does not run into vb's clamp
XM6S  s6   hold vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* four self-cascoded bias units, 10 uA
XM7A  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7B  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7C  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7D  n7   nbias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8A  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8B  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8C  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM8D  out  nbias n7   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* hold ties o1 to pre while vb is clamped at vss
XMHN  o1   hold  pre  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMHP  o1   holdb pre  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* --------------------------------------------------------------------------------------------------
* Compensation
* --------------------------------------------------------------------------------------------------
* The Miller current returns through co, not into o1 directly. A capacitor from vb to o1 would tie
* the output device's gate to vb above the loop's crossover and let vb follow vdd.
XCC   co   out  sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* o1 to vdd. The inner loop through XCC and XMCO has two integrating nodes (o1 and vb) and rings
* without them. XR1 adds a zero near 0.6 MHz that keeps that loop's phase, and XCO2 holds o1 on
* vdd at 10 MHz, where XR1 alone would let vb pick up the ripple.
XCO1  o1   r1   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XR1   r1   vdd  vss      sky130_fd_pr__res_high_po_0p35 l=49
XCO2  o1   vdd  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends echtra_opamp
