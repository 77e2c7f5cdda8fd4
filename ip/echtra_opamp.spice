* ==================================================================================================
* echtra_opamp.spice  Two-stage Miller op-amp of the tuning loop
* ==================================================================================================

.subckt echtra_opamp inp inn out vbn vdd vss

* --------------------------------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------------------------------
* 5 uA at gm/ID 3.7 (nfet_01v8_lvt, L 16): a gm near 19 uS puts the loop's crossover near
* 0.5 MHz with a 10 pF Miller capacitor, and 32 um2 a device holds the offset near 1 mV
XM1  d1   inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM2  o1   inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* gm/ID 4, vdsat 0.44 V (pfet_01v8_lvt, L 8); in strong inversion the load adds little offset
XM3  d1   d1  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM4  o1   d1  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* three bias units, 10 uA
XMTA  tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMTB  tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMTC  tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* --------------------------------------------------------------------------------------------------
* Second stage
* --------------------------------------------------------------------------------------------------
* four units at the load's density, so o1 sits at d1 (no systematic offset)
XM6A  out  o1  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XM6B  out  o1  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XM6C  out  o1  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XM6D  out  o1  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* twelve bias units, 40 uA
XM7A  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7B  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7C  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7D  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7E  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7F  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7G  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7H  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7I  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7J  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7K  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM7L  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* --------------------------------------------------------------------------------------------------
* Compensation
* --------------------------------------------------------------------------------------------------
* Rz near 1/gm6 moves the right-half-plane zero out of the loop's band
XCC  oc   out sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XRZ  o1   oc  vss sky130_fd_pr__res_high_po_0p35 l=2

.ends echtra_opamp
