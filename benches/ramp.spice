* ==================================================================================================
* ramp.spice  Supply, references and trim pins rising together
* ==================================================================================================

VDD   vdd   0 pwl(0 0 {ramp} {vdd})
VREF  vref  0 pwl(0 0 {ramp} 1.2)
IREF  0     iref pwl(0 0 {ramp} 10u)
VT0   t0s   0 pwl(0 0 {ramp} {vdd*bit0})
VT1   t1s   0 pwl(0 0 {ramp} {vdd*bit1})
VT2   t2s   0 pwl(0 0 {ramp} {vdd*bit2})
VT3   t3s   0 pwl(0 0 {ramp} {vdd*bit3})
VT4   t4s   0 pwl(0 0 {ramp} {vdd*bit4})
VT5   t5s   0 pwl(0 0 {ramp} {vdd*bit5})
VPD   pds   0 0
VIN   src   cm 0
