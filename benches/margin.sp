* ECHTRA margin: triode margin of the input devices
* ==================================================================================================
* margin.sp  Triode margin and follower current over a 400 mVpp sine
* ==================================================================================================
* Inner nodes of the core are named as in its schematic, so this bench runs with --schematic and
* no row reads it.

.include fixture.spice
.include supplies.spice
VIN   src   0 dc 1.0 sin(1.0 0.2 200k)

* --------------------------------------------------------------------------------------------------
* Threshold probe
* --------------------------------------------------------------------------------------------------
* one finger of the input device outside the IP, drawn as in the element, at the trough's gate
* voltage and 50 mV drain
VPG   pg    0 0.8
VPRD  prd   0 0.05
XPRB  prd pg 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.32 l=2.4 ad=0.2838 as=0.2838 pd=1.75 ps=1.75 nf=1

.control
save v(vin) v(xdut.v1) v(xdut.vo) @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
+ v(xdut.xcore.xg1.xep.s) v(xdut.xcore.xg1.xen.s) v(xdut.xcore.xg2.xep.s) v(xdut.xcore.xg2.xen.s)
+ @m.xdut.xcore.xg1.xep.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xg1.xen.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xg2.xep.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xg2.xen.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]

op
let vt = @m.xprb.msky130_fd_pr__nfet_01v8_lvt[vth]
set vt = "$&vt"
print vt

tran 2n 25u 0 5n

* margins over the last two periods, the least at the input trough
let m_g1p = v(vin) - $vt - v(xdut.xcore.xg1.xep.s)
let m_g1n = v(xdut.vo) - $vt - v(xdut.xcore.xg1.xen.s)
let m_g2p = v(xdut.v1) - $vt - v(xdut.xcore.xg2.xep.s)
let m_g2n = v(xdut.vo) - $vt - v(xdut.xcore.xg2.xen.s)
meas tran margin_g1p_v min m_g1p from=15u to=25u
meas tran margin_g1n_v min m_g1n from=15u to=25u
meas tran margin_g2p_v min m_g2p from=15u to=25u
meas tran margin_g2n_v min m_g2n from=15u to=25u
meas tran vds1_g1p_v max v(xdut.xcore.xg1.xep.s) from=15u to=25u

* the same margins against BSIM's vdsat, which sits below VGS - VT
let s_g1p = @m.xdut.xcore.xg1.xep.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] - v(xdut.xcore.xg1.xep.s)
let s_g1n = @m.xdut.xcore.xg1.xen.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] - v(xdut.xcore.xg1.xen.s)
let s_g2p = @m.xdut.xcore.xg2.xep.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] - v(xdut.xcore.xg2.xep.s)
let s_g2n = @m.xdut.xcore.xg2.xen.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] - v(xdut.xcore.xg2.xen.s)
meas tran vdsat_margin_g1p_v min s_g1p from=15u to=25u
meas tran vdsat_margin_g1n_v min s_g1n from=15u to=25u
meas tran vdsat_margin_g2p_v min s_g2p from=15u to=25u
meas tran vdsat_margin_g2n_v min s_g2n from=15u to=25u

* the follower's current over the signal
let follower = @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran follower_max_a max follower from=15u to=25u
meas tran follower_min_a min follower from=15u to=25u
let follower_swing_pct = 100*(follower_max_a - follower_min_a)/(0.5*(follower_max_a + follower_min_a))
print follower_swing_pct
.endc
.end
