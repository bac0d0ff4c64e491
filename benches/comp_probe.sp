* comp at the top code: the parts of t_d on the comparator's own nets, and RAMP as the reset ends

.param vdd=3.3

vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vnear near 0 {0.9*vdd}
vpwrup pwrup 0 {vdd}

* code 127, the largest C_T, which the reset empties last
vhigh high 0 {vdd}

xcore vdd vss pwrup pg ptat_core
xvref vdd vss pg vref vref
xramp vdd vss pwrup pg rst high high high high high high high ramp ramp
xcomp vdd vss pwrup pg vref ramp rst osc comparator

* operating point and start as in the comp bench
bhold ramp 0 i=1e-2*v(ramp)*max(0, min(1, 21-time*1e9))
.nodeset v(pg)={vdd-1.35} v(xcore.ea)=0.68 v(xcore.eb)=0.68 v(xcore.ec)=0.63
+ v(xcore.x)=1.11 v(xcore.vs)=1.8
.ic v(xcomp.qb)={vdd} v(xcomp.qq)=0

xcopy dcopy pg vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vcopies vcopy 0 {vdd}
vhold hold dcopy 0
ehold hold 0 xcore.ea 0 1
bcore icore 0 v=-2e6*i(vhold)

* The third ramp is probed. Each edge is the third of its kind, since every net on
* the path moves once a cycle.
.control
tran 0.5n 1.8u 0 0.5n
meas tran iptat_ua avg v(icore) from=0 to=20n
meas tran tcross_3 when v(ramp)=v(vref) rise=3
meas tran cb_fall_3 when v(xcomp.cb)=v(half) fall=3
meas tran cmp_rise_3 when v(xcomp.cmp)=v(half) rise=3
meas tran rst_rise_3 when v(rst)=v(half) rise=3
meas tran trst_3 when v(rst)=v(half) fall=3
* RAMP with the switch still fully on shows what the reset leaves, and later the
* switch's charge injection as it opens
meas tran ramp_on_v find v(ramp) when v(rst)=v(near) fall=3
meas tran ramp_rst_v find v(ramp) when v(rst)=v(half) fall=3
let settled = trst_3 + 2n
meas tran ramp_after_v find v(ramp) at=$&settled
.endc

.end
