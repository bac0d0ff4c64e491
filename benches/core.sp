* core bench: ptat_core powered up from the power-down state, branch current once settled

.param vdd=3.3
vdd vdd 0 {vdd}
vss vss 0 0
vpwrup pwrup 0 pulse(0 {vdd} 0.2u 20n 20n 1 2)

xdut vdd vss pwrup pg ptat_core

* The branch current is read from a bench copy of one mirror unit (I / 2), its drain
* held at EA so that it sees the same VDS as MP1A and MP1B.
xcopy dcopy pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vcopy dhold dcopy 0
ehold dhold 0 xdut.ea 0 1
bcore icore 0 v=-2e6*i(vcopy)

* a core that never starts reads about 0, which the post script turns into a failing error
.tran 10n 10u
.meas tran iptat_ua avg v(icore) from=9u to=10u

.end
