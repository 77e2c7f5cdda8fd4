* ==================================================================================================
* echtra_buf.spice  Source follower output buffer
* ==================================================================================================

.subckt echtra_buf in out vbn vdd vss

* --------------------------------------------------------------------------------------------------
* Follower
* --------------------------------------------------------------------------------------------------
* The body is tied to the source in an isolated p-well, so the gain loses no body effect.
* 40 uA at gm/ID 22.5 (nfet_01v8_lvt tt table, L 0.35, VDS 0.9), gm 0.90 mS, pole near 70 MHz into 2 pF
XMF  vdd in out out sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=14.5 as=17.4 pd=2.9 ps=23.48 nf=10

* p-well to deep n-well junction under the follower, 14 um x 14 um, as its capacitance at 1.3 V
* of reverse bias (52 to 77 fF over the corners). The kit's pw2dn diode steps the output by
* 15 mV each half cycle in ngspice at time steps below 1 ns, which no physical junction does.
CDW  out vdd 66f

* --------------------------------------------------------------------------------------------------
* Current sink
* --------------------------------------------------------------------------------------------------
* twelve bias units, 40 uA (nfet_01v8 tt table, L 8, gm/ID 8, vdsat 0.21 V)
XMSA  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSB  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSC  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSD  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSE  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSF  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSG  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSH  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSI  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSJ  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSK  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMSL  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* --------------------------------------------------------------------------------------------------
* Load
* --------------------------------------------------------------------------------------------------
* 13 kOhm against the follower's 0.6 kOhm centres the gain at 10 kHz near -0.5 dB, inside the
* 0 to -1 dB row with room for mismatch either way
XRL  out vss vss sky130_fd_pr__res_high_po_0p35 l=12

.ends echtra_buf
