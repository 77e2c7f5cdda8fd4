* ==================================================================================================
* echtra_core.spice  Biquad core: G1, G2, C1 and C2
* ==================================================================================================

.include echtra_ota.spice

.subckt echtra_core vin v1 vo vb vcp vdd vss

* --------------------------------------------------------------------------------------------------
* Transconductors
* --------------------------------------------------------------------------------------------------
XG1 vin vo v1 vb vcp vdd vss echtra_ota
XG2 v1  vo vo vb vcp vdd vss echtra_ota

* --------------------------------------------------------------------------------------------------
* Capacitors
* --------------------------------------------------------------------------------------------------
* 0.49 pF units, top plate first; totals 8 pF and 4 pF with about 0.15 pF of devices at each node
XC1_0  v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_1  v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_2  v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_3  v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_4  v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_5  v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_6  v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_7  v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_8  v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_9  v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_10 v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_11 v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_12 v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_13 v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_14 v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC1_15 v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

XC2_0  vo vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC2_1  vo vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC2_2  vo vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC2_3  vo vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC2_4  vo vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC2_5  vo vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC2_6  vo vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XC2_7  vo vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ends echtra_core
