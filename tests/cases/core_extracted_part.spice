* echtra_core, a shortened extraction for the capacitor reader
.subckt echtra_core vin v1 vo vb vbc vcp vdd vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X1 xg2_pin vcp xg2_mir vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=0.7 ps=5.28 w=5 l=1
X9 vo vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X10 v1 vss sky130_fd_pr__cap_mim_m3_1 l=16
+ w=16
X11 vo vss sky130_fd_pr__cap_mim_m3_1 l=7.8 w=7.8
Cw0 v1 vb 1.09688e-14
Cw5 v1 vo 1.00402e-15
Cw6 v1 vss 6.75108e-14
Cw7 v1 xg1_mir 5.2415e-15
Cw21 vb vcp 2.828e-16
Cw72 vo vss 4.20354e-14
.ends
