* ==================================================================================================
* echtra_buf.spice  Source follower output buffer
* ==================================================================================================

.subckt echtra_buf in out vbn pd dnw vdd vss

* --------------------------------------------------------------------------------------------------
* Follower
* --------------------------------------------------------------------------------------------------
* The body is tied to the source in an isolated p-well, so the gain loses no body effect. The deep
* n-well is tied to the follower's drain dnw, not to vdd, so the well junctions carry no ripple.
* Both junctions are loads at the top level.
* 31 uA at gm/ID 23 (nfet_01v8_lvt tt table, L 0.35), gm 0.72 mS, pole near 55 MHz into 2.1 pF;
* VDS held at 0.22 V, four times its vdsat
XMF  dnw   in     out        out  sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=14.5 as=17.4 pd=2.9   ps=23.48 nf=10

* --------------------------------------------------------------------------------------------------
* Drain cascode
* --------------------------------------------------------------------------------------------------
* The cascode's gate rides one diode above vout, so the follower's drain follows its source and
* neither vdd nor the signal moves its VDS. This takes the follower's gds out of the supply path
* and bootstraps its gate-drain capacitance. A diode of the standard device under an lvt cascode
* keeps VDS between 0.20 and 0.24 V at every corner, as the two thresholds track.
* own p-well at dnw; gm/ID 21, gm/gds 74, VDS 0.7 V or more at 1.7 V and a 1.2 V input
XMC  vdd   shift  dnw        dnw  sky130_fd_pr__nfet_01v8_lvt w=40  l=0.35 ad=5.8  as=8.7  pd=1.16  ps=21.74 nf=4
* in the follower's p-well; 1.7 uA at gm/ID 11, VGS 0.74 V
XMB  shift shift  out        out  sky130_fd_pr__nfet_01v8     w=1   l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58  nf=1

* Shift current: one 2/2 copy of the filtered sink gate into a 1:1 PMOS mirror. The wide mirror
* keeps vdsat at 0.15 V, because at 1.7 V and 85 C the feeder has only 0.24 V with a 1.2 V input.
XMN  pgate sinkgate vss      vss  sky130_fd_pr__nfet_01v8     w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  nf=1
XMQ  pgate pgate  vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=12  l=4    ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XMP  shift pgate  vdd        vdd  sky130_fd_pr__pfet_01v8_lvt w=12  l=4    ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1

* --------------------------------------------------------------------------------------------------
* Current sink
* --------------------------------------------------------------------------------------------------
* The gate filter (270 kOhm, 4.1 pF, 1.1 us) removes the vbl diodes' noise above 145 kHz, which
* otherwise reaches vout multiplied by the mirror ratio. After a wake-up it settles well before vo.
XRF  vbn   sinkgate vss           sky130_fd_pr__res_high_po_0p35 l=270
XCF  sinkgate vss                 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* sixteen 8/1 units, 33 uA at gm/ID 21.5 and vdsat 0.06 V. XRS drops 71 mV and sets gm*Rs to 1.5,
* so the sink's transconductance, and with it the noise of its gate and devices at vout, is cut
* 2.5 times. The units keep 0.12 V over vdsat at a 0.8 V input, ss and -40 C.
XMSA out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSB out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSC out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSD out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSE out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSF out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSG out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSH out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSI out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSJ out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSK out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSL out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSM out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSN out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSO out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMSP out   sinkgate sinksource vss sky130_fd_pr__nfet_01v8    w=8   l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XRS  sinksource vss vss           sky130_fd_pr__res_high_po_0p35 l=1.2

* --------------------------------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------------------------------
* holds vout at vss while pd is high; the top level drives pd from the tuning block's hold
XMPD out   pd     vss        vss  sky130_fd_pr__nfet_01v8     w=1   l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58  nf=1

.ends echtra_buf
