* ==================================================================================================
* leaf.spice  Leaf of the margin record's device walk
* ==================================================================================================

.subckt leaf in out vdd vss
XM1  out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XM2  out in vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XS1  out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf
