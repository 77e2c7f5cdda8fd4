* pm2
.include /work/main/benches/fixture.spice
.include /work/main/benches/supplies.spice
VIN   src   0 1.0
.control
op
let vsd_in = v(vdd) - v(xdut.xcore.xg1.pin)
let vsd_out = v(vdd) - v(xdut.xcore.xg1.pout)
let vdsat = abs(@m.xdut.xcore.xg1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ratio_pct = 100*(@m.xdut.xcore.xg1.xm5.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xdut.xcore.xg1.xm4.msky130_fd_pr__pfet_01v8_lvt[id] - 1)
let vcp_v = v(xdut.vcp)
let mir_v = v(xdut.xcore.xg1.mir)
print vsd_in vsd_out vdsat ratio_pct vcp_v mir_v
.endc
.end
