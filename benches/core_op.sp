* core operating point: branch, tail, pull-up, second-stage and supply currents once settled

.param vdd=3.3
vdd vdd 0 {vdd}
vss vss 0 0
vpwrup pwrup 0 pulse(0 {vdd} 0.2u 20n 20n 1 2)

xdut vdd vss pwrup pg ptat_core

* Bench copies of one mirror unit, one PG diode unit, the tail and the pull-up read
* the currents of the devices they copy. Each copy's gate and source are those of its
* original, its drain is held at the original's drain, and it draws from its own supply.
vcopies vcopy 0 {vdd}
xmirror dmirror pg vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vmirror hmirror dmirror 0
emirror hmirror 0 xdut.ea 0 1
xdiode ddiode pg vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vdiode hdiode ddiode 0
ediode hdiode 0 pg 0 1
xtail dtail xdut.pdb vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
vtail htail dtail 0
etail htail 0 xdut.t 0 1
xpullup dpullup xdut.pdb vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
vpullup hpullup dpullup 0
epullup hpullup 0 xdut.su 0 1

.tran 10n 10u
.meas tran iptat_ua avg par('-2e6*i(vmirror)') from=9u to=10u
.meas tran itail_ua avg par('-1e6*i(vtail)') from=9u to=10u
.meas tran ipullup_ua avg par('-1e6*i(vpullup)') from=9u to=10u
.meas tran istage_ua avg par('-2e6*i(vdiode)') from=9u to=10u
.meas tran isupply_ua avg par('-1e6*i(vdd)') from=9u to=10u
.meas tran vx_v avg v(xdut.x) from=9u to=10u
.meas tran vt_v avg v(xdut.t) from=9u to=10u

.end
