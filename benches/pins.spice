* ==================================================================================================
* pins.spice  Trim and power-down pins, input source resistance and ADC load
* ==================================================================================================

.param code = 32
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}

RT0   t0s   trim0 1k
RT1   t1s   trim1 1k
RT2   t2s   trim2 1k
RT3   t3s   trim3 1k
RT4   t4s   trim4 1k
RT5   t5s   trim5 1k
RPD   pds   pd    1k

* The stage before is an ideal follower of vcmo, so the common-mode output's offset and noise
* reach vin as in use; each bench puts its signal between cm and src.
ECM   cm    0     vcmo 0 1
RIN   src   vin   1k
CADC  vout  0     2p
