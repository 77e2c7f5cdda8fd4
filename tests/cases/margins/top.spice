* ==================================================================================================
* top.spice  Two-level netlist for the margin record's device walk
* ==================================================================================================

.include leaf.spice

.subckt echtra a b vdd vss
XL1  a b vdd vss leaf
XL2  b a vdd vss leaf
XM9  a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XR1  a b vss sky130_fd_pr__res_high_po_0p35 l=10
.ends echtra
