* comp with VREF held at VSS for 2 us, as while VREF is still rising at start-up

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

* RAMP is held empty as in the comp bench until 21 ns, and VREF by 10 mS until 2 us
bhold ramp 0 i=1e-2*v(ramp)*max(0, min(1, 21-time*1e9))
bvref vref 0 i=1e-2*v(vref)*max(0, min(1, 2001-time*1e9))
.nodeset v(pg)={vdd-1.35} v(xcore.ea)=0.68 v(xcore.eb)=0.68 v(xcore.ec)=0.63
+ v(xcore.x)=1.11 v(xcore.vs)=1.8 v(xcomp.qb)={vdd} v(xcomp.qq)=0

xcopy dcopy pg vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vcopies vcopy 0 {vdd}
vhold hold dcopy 0
ehold hold 0 xcore.ea 0 1
bcore icore 0 v=-2e6*i(vhold)

* The reset fires over and over until VREF comes up past the empty ramp, and VREF
* needs about 1.5 us after the release to come within 2 % of its level, so the loop's
* edges are measured from 4 us. The script drops an OSC fall that comes before the
* first rise.
.control
tran 0.5n 12u 0 0.5n
meas tran iptat_ua avg v(icore) from=0 to=20n
meas tran vref_v avg v(vref) from=4u to=6u
meas tran vref_hold_v max v(vref) from=100n to=2u
meas tran ramp_hold_v max v(ramp) from=100n to=2u
meas tran rst_rise_3 when v(rst)=v(half) rise=3
let edge = 1
while edge <= 10
  meas tran tcross_$&edge when v(ramp)=v(vref) rise=$&edge td=4u
  meas tran vcross_$&edge find v(vref) when v(ramp)=v(vref) rise=$&edge td=4u
  meas tran trst_$&edge when v(rst)=v(half) fall=$&edge td=4u
  meas tran osc_rise_$&edge when v(osc)=v(half) rise=$&edge td=4u
  meas tran osc_fall_$&edge when v(osc)=v(half) fall=$&edge td=4u
  let edge = edge + 1
end
.endc

.end
