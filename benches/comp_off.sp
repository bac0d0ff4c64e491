* comp with PWRUP held low: OSC, RST, the comparator's nets and its supply current

.param vdd=3.3

vdd vdd 0 {vdd}
vcomp vcomp 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vpwrup pwrup 0 0

* code 64 of 0 to 127
vlow low 0 0
vhigh high 0 {vdd}

xcore vdd vss pwrup pg ptat_core
xvref vdd vss pg vref vref
xramp vdd vss pwrup pg rst low low low low low low high ramp ramp
xcomp vcomp vss pwrup pg vref ramp rst osc comparator

* core current read as in the comp bench, from a bench copy of one mirror unit
xcopy dcopy pg vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vcopies vcopy 0 {vdd}
vhold hold dcopy 0
ehold hold 0 xcore.ea 0 1
bcore icore 0 v=-2e6*i(vhold)

* comparator supply current in pA
bcomp icomp 0 v=-1e12*i(vcomp)

* ngspice's default gmin of 1e-12 S across every junction would carry most of the current
.option gmin=1e-15

.control
tran 1n 2u
meas tran iptat_ua avg v(icore) from=0 to=20n
meas tran vref_v avg v(vref) from=0 to=20n
meas tran icomp_pa avg v(icomp) from=1u to=2u
meas tran osc_max_v max v(osc) from=10n to=2u
meas tran rst_max_v max v(rst) from=10n to=2u
meas tran ramp_max_v max v(ramp) from=10n to=2u
foreach net pd t a b c cb cmp n1 q d1 d2 d3 d rstb f1 f2 f3 f4 qq qb
  meas tran net_$net find v(xcomp.$net) at=2u
end
let edge = 1
while edge <= 10
  meas tran tcross_$&edge when v(ramp)=v(vref) rise=$&edge
  meas tran vcross_$&edge find v(vref) when v(ramp)=v(vref) rise=$&edge
  meas tran trst_$&edge when v(rst)=v(half) fall=$&edge
  meas tran osc_rise_$&edge when v(osc)=v(half) rise=$&edge
  meas tran osc_fall_$&edge when v(osc)=v(half) fall=$&edge
  let edge = edge + 1
end
.endc

.end
