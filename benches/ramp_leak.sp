* vref and ramp leakage: supply current with PWRUP held low

.param vdd=3.3
vdd vdd 0 {vdd}
vss vss 0 0
vpwrup pwrup 0 0
vrst rst 0 0
vtrim trim 0 0

* the core holds PG at VDD in power-down, so PG is tied to VDD and its leakage is counted
xvref vdd vss vdd vref vref
xramp vdd vss pwrup vdd rst trim trim trim trim trim trim trim ramp ramp

* ngspice's default gmin of 1e-12 S across every junction would carry most of the current at tt
.option gmin=1e-15

.tran 10n 1u
.meas tran ileak_pa avg par('-1e12*i(vdd)') from=0.5u to=1u
.meas tran vref_v avg v(vref) from=0.5u to=1u
.meas tran vramp_v avg v(ramp) from=0.5u to=1u

.end
