* ==================================================================================================
* echtra_core.spice  Biquad core: G1, G2, C1 and C2
* ==================================================================================================

.include echtra_ota.spice

.subckt echtra_core vin v1 vo vb vbc vcp pd vdd vss

* --------------------------------------------------------------------------------------------------
* Transconductors
* --------------------------------------------------------------------------------------------------
XG1 vin vo v1 vb vbc vcp pd vdd vss echtra_ota
XG2 v1  vo vo vb vbc vcp pd vdd vss echtra_ota_fast

* --------------------------------------------------------------------------------------------------
* Capacitors
* --------------------------------------------------------------------------------------------------
* 0.52 pF units, top plate first. C1:C2 is 17:7 rather than 2:1, because the OTAs' excess phase
* and the fixed capacitance at vo (gates, wiring, buffer) raise Q by about 10%.
XC1_0  v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_1  v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_2  v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_3  v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_4  v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_5  v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_6  v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_7  v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_8  v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_9  v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_10 v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_11 v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_12 v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_13 v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_14 v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_15 v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC1_16 v1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

XC2_0  vo vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2_1  vo vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2_2  vo vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2_3  vo vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2_4  vo vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2_5  vo vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2_6  vo vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* trim of C2, 0.045 of a unit, for Q 0.71 at tt after extraction
XC2_T  vo vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

.ends echtra_core
