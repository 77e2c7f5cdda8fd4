* ==================================================================================================
* echtra_buf.spice  Source follower output buffer
* ==================================================================================================

.subckt echtra_buf in out vbn vdd vss

* --------------------------------------------------------------------------------------------------
* Follower
* --------------------------------------------------------------------------------------------------
* The body is tied to the source in an isolated p-well, so the gain loses no body effect.
* gm 0.90 mS at 40 uA, gm/ID 23 (nfet_01v8_lvt, L 0.35, weak inversion); pole near 70 MHz into 2 pF
XMF  vdd in out out sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=14.5 as=17.4 pd=2.9 ps=23.48 nf=10

* p-well to deep n-well junction under the follower, 14 um x 14 um
XDW  out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=196 perim=56

* --------------------------------------------------------------------------------------------------
* Current sink
* --------------------------------------------------------------------------------------------------
* four units of the 10 uA bias device, vdsat 0.12 V, so 0.23 V at vout holds saturation at ss
XMS1 out vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMS2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMS3 out vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMS4 out vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

.ends echtra_buf
