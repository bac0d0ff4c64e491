* comp with C_T charged to VDD at the start and no hold, so the reset must empty it

.param vdd=3.3

vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vpwrup pwrup 0 {vdd}

* code 64 of 0 to 127
vlow low 0 0
vhigh high 0 {vdd}

xcore vdd vss pwrup pg ptat_core
xvref vdd vss pg vref vref
xramp vdd vss pwrup pg rst low low low low low low high ramp ramp
xcomp vdd vss pwrup pg vref ramp rst osc comparator

.ic v(ramp)={vdd}
.nodeset v(pg)={vdd-1.35} v(xcore.ea)=0.68 v(xcore.eb)=0.68 v(xcore.ec)=0.63
+ v(xcore.x)=1.11 v(xcore.vs)=1.8 v(xcomp.qb)={vdd} v(xcomp.qq)=0

xcopy dcopy pg vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vcopies vcopy 0 {vdd}
vhold hold dcopy 0
ehold hold 0 xcore.ea 0 1
bcore icore 0 v=-2e6*i(vhold)

* The loop's edges are measured from 0.5 us, after the resets that empty C_T
.control
tran 0.5n 8u 0 0.5n
meas tran iptat_ua avg v(icore) from=0 to=20n
meas tran vref_v avg v(vref) from=0 to=20n
meas tran ramp_start_v find v(ramp) at=0
meas tran ramp_empty_s when v(ramp)=0.05 fall=1
let edge = 1
while edge <= 10
  meas tran tcross_$&edge when v(ramp)=v(vref) rise=$&edge td=0.5u
  meas tran vcross_$&edge find v(vref) when v(ramp)=v(vref) rise=$&edge td=0.5u
  meas tran trst_$&edge when v(rst)=v(half) fall=$&edge td=0.5u
  meas tran osc_rise_$&edge when v(osc)=v(half) rise=$&edge td=0.5u
  meas tran osc_fall_$&edge when v(osc)=v(half) fall=$&edge td=0.5u
  let edge = edge + 1
end
.endc

.end
