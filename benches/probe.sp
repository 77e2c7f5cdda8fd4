* ECHTRA probe: replica transconductance and reference current
* ==================================================================================================
* probe.sp  Operating point of the tuning loop
* ==================================================================================================
* Only the tuning block's devices and nodes are probed. That block stays schematic, so their
* names hold when the core is extracted. The filter's own elements are measured by the model
* bench, whose block runs print each OTA's G at the loop's bias. No row reads this bench.

.include fixture.spice
.include supplies.spice
VIN   src   0 1.0

.control
op

* replica chord over dV, per element
let ip = @m.xdut.xtune.xrpa.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtune.xrpa.xm1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtune.xrpb.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtune.xrpb.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
let in = @m.xdut.xtune.xrna.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtune.xrna.xm1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtune.xrnb.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xtune.xrnb.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
let dv_mv = 1e3*(v(xdut.xtune.vp) - v(xdut.xtune.vn))
let g_replica_us = 1e9*(ip - in)/(2*dv_mv)

* Iref' into X
let iref_x_ua = 1e6*(@m.xdut.xtune.xmda.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtune.xmdb.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtune.xmdc.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtune.xmdd.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtune.xmde.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtune.xmdf.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtune.xmdg.msky130_fd_pr__nfet_01v8[id])

* bias nodes
let vb_v = v(xdut.vb)
let vbc_v = v(xdut.vbc)
let rmir_v = v(xdut.xtune.rmir)
let vds1_replica_v = v(xdut.xtune.xrpa.s)
let x_offset_mv = 1e3*(v(xdut.xtune.x) - v(xdut.xtune.rmir))
print g_replica_us iref_x_ua dv_mv
print vb_v vbc_v rmir_v vds1_replica_v x_offset_mv
.endc
.end
