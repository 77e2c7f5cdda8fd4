* ==================================================================================================
* supplies.spice  Steady supply, references, trim and power-down levels
* ==================================================================================================

VDD   vdd   0 {vdd}
VREF  vref  0 1.2
IREF  0     iref 10u
VT0   t0s   0 {vdd*bit0}
VT1   t1s   0 {vdd*bit1}
VT2   t2s   0 {vdd*bit2}
VT3   t3s   0 {vdd*bit3}
VT4   t4s   0 {vdd*bit4}
VT5   t5s   0 {vdd*bit5}
VPD   pds   0 0
