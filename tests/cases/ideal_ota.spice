* ==================================================================================================
* ideal_ota.spice  Linear transconductor of known terms
* ==================================================================================================
* Ports as the core's OTAs. Each path is a chain of unit-gain poles: the element's at 200 MHz,
* and on the inp path a mirror's at 20 MHz.

.subckt ideal_ota inp inn out vb vbc vcp pd vdd vss

* inp path, 40 uS
GEP   0    ep   inp  0    40u
REP   ep   0    1k
CEP   ep   0    0.795775p
GMP   0    mp   ep   0    1m
RMP   mp   0    1k
CMP   mp   0    7.957747p
GOP   0    out  mp   0    1m

* inn path, 38 uS
GEN   0    en   inn  0    38u
REN   en   0    1k
CEN   en   0    0.795775p
GON   out  0    en   0    1m

* output conductance 0.5 uS, pin capacitances
RO    out  0    2meg
CO    out  0    50f
CIP   inp  0    120f
CIN   inn  0    110f

.ends ideal_ota
