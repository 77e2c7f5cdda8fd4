* ==================================================================================================
* echtra_buf.spice  Source follower output buffer
* ==================================================================================================

.subckt echtra_buf in out vbn pd vdd vss

* --------------------------------------------------------------------------------------------------
* Follower
* --------------------------------------------------------------------------------------------------
* The body is tied to the source in an isolated p-well, so the gain loses no body effect. Its
* junction to the deep n-well is a load at the top level.
* 40 uA at gm/ID 22.5 (nfet_01v8_lvt tt table, L 0.35, VDS 0.9), gm 0.90 mS, pole near 70 MHz into 2 pF
XMF  vdd in out out sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=14.5 as=17.4 pd=2.9 ps=23.48 nf=10

* --------------------------------------------------------------------------------------------------
* Current sink
* --------------------------------------------------------------------------------------------------
* sixteen vbl units, 40 uA at 1.25 uA a square, vdsat near 0.1 V, so the sink holds its current
* with vout 0.2 V above vss (vin at 0.8 V, ss, -40 C). A constant current keeps the follower's
* own current, and with it its gain, fixed over the signal.
XMSA  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSB  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSC  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSD  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSE  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSF  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSG  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSH  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSI  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSJ  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSK  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSL  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSM  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSN  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSO  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMSP  out  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* --------------------------------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------------------------------
* holds vout at vss while pd is high; the top level drives pd from the tuning block's hold
XMPD out  pd   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.ends echtra_buf
