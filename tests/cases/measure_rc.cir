* measure_rc  RC low-pass references for the wrdata reader
v1   in   0     dc 0 ac 1
r1   in   out   1k
c1   out  0     159.155p
r2   in   wide  1k
c2   wide 0     0.159155p

.control
ac dec 20 1k 100Meg
wrdata measure_rc_pair.txt v(out) v(in)
wrdata measure_ac_nocross.txt v(wide)
set wr_singlescale
wrdata measure_rc_single.txt v(out) v(in)
.endc
.end
