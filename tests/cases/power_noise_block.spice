* power_noise_block.spice  Block with two groups on vdd, for the supply split
.subckt blk in out vdd vss
* ----------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------
XM1   out  in   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XM2   out  in   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XSUB  in   mid
+ vdd vss child
.ends blk
