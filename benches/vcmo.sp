* ECHTRA vcmo: common-mode output under DC load
* ==================================================================================================
* vcmo.sp  vcmo's shift for +-10 uA of DC load and its offset from 5/6 of vref
* ==================================================================================================

.include fixture.spice
.include supplies.spice
VIN   src   cm 0

* positive draws current out of vcmo
ILOAD vcmo  0  0

.control
save v(vcmo) v(vref)
dc ILOAD -10u 10u 10u
let level = v(vcmo)
let vcmo_load_neg_mv = 1e3*abs(level[0] - level[1])
let vcmo_load_pos_mv = 1e3*abs(level[2] - level[1])
let vcmo_offset_mv = 1e3*abs(level[1] - v(vref)[1]*5/6)
let vcmo_v = level[1]
print vcmo_v vcmo_load_pos_mv vcmo_load_neg_mv vcmo_offset_mv
.endc
.end
