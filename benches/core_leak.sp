* core leakage: supply current with PWRUP held low

.param vdd=3.3
vdd vdd 0 {vdd}
vss vss 0 0
vpwrup pwrup 0 0

xdut vdd vss pwrup pg ptat_core

* ngspice's default gmin of 1e-12 S across every junction would carry most of the current at tt
.option gmin=1e-15

.tran 10n 1u
.meas tran ileak_pa avg par('-1e12*i(vdd)') from=0.5u to=1u
.meas tran vpg_v avg v(pg) from=0.5u to=1u

.end
