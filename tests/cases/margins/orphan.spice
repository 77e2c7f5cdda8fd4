* ==================================================================================================
* orphan.spice  A netlist that places a subcircuit it never defines
* ==================================================================================================

.subckt echtra a b vdd vss
XL1  a b vdd vss missing_block
.ends echtra
