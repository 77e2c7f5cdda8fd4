* ECHTRA psrr: supply rejection from vdd to vout
* ==================================================================================================
* psrr.sp  Small-signal ripple on vdd, seen at vout, vo and vb
* ==================================================================================================

.include fixture.spice

* --------------------------------------------------------------------------------------------------
* Supplies, with the ripple on vdd alone
* --------------------------------------------------------------------------------------------------
VDD   vdd   0 dc {vdd} ac 1
VREF  vref  0 1.2
IREF  0     iref 10u
VT0   t0s   0 {vdd*bit0}
VT1   t1s   0 {vdd*bit1}
VT2   t2s   0 {vdd*bit2}
VT3   t3s   0 {vdd*bit3}
VT4   t4s   0 {vdd*bit4}
VT5   t5s   0 {vdd*bit5}
VPD   pds   0 0
VIN   src   cm 0

.control
ac dec 50 1k 100meg
let vout_db = db(v(vout))
let vo_db   = db(v(xdut.vo))
let vb_db   = db(v(xdut.vb))
meas ac psrr_10k_db  find vout_db at=10k
meas ac psrr_200k_db find vout_db at=200k
meas ac psrr_1m_db   find vout_db at=1meg
meas ac psrr_10m_db  find vout_db at=10meg
meas ac vo_1m_db     find vo_db   at=1meg
meas ac vb_1m_db     find vb_db   at=1meg
meas ac vb_10k_db    find vb_db   at=10k
let psrr_worst_db = max(psrr_10k_db, max(psrr_200k_db, psrr_1m_db))
print psrr_worst_db
.endc
.end
