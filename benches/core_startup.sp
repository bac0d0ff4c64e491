* core start-up: PWRUP rising at 0.2 us, the branch current until it stays within 1 %

.param vdd=3.3
vdd vdd 0 {vdd}
vss vss 0 0
vpwrup pwrup 0 pulse(0 {vdd} 0.2u 20n 20n 1 2)

xdut vdd vss pwrup pg ptat_core

* the branch current, read from a bench copy of one mirror unit as in the core bench
xcopy dcopy pg vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vcopies vcopy 0 {vdd}
vhold hold dcopy 0
ehold hold 0 xdut.ea 0 1
bcore icore 0 v=-2e6*i(vhold)

.tran 5n 10u

* settled current from the last microsecond, start-up time from PWRUP rising to the last
* moment the current lies 1 % or more from it, and the surge against the settled value
.control
run
meas tran isettled_ua avg v(icore) from=9u to=10u
let error = abs(v(icore) / isettled_ua - 1)
meas tran tlast when error=0.01 cross=last
let tstart_us = (tlast - 0.21e-6) * 1e6
print tstart_us
meas tran ipeak_ua max v(icore) from=0.2u to=10u
let surge = ipeak_ua / isettled_ua
print surge
.endc

.end
