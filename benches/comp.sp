* comp bench: the closed loop of ptat_core, vref, ramp and comparator at a fixed mid code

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

* The operating point is found with RAMP held empty by a bench conductance of 10 mS,
* which lets go over 20 to 21 ns, so the loop starts from the core's point with C_T
* empty. The guesses are the live point at tt, as in the ramp bench.
bhold ramp 0 i=1e-2*v(ramp)*max(0, min(1, 21-time*1e9))
.nodeset v(pg)={vdd-1.35} v(xcore.ea)=0.68 v(xcore.eb)=0.68 v(xcore.ec)=0.63
+ v(xcore.x)=1.11 v(xcore.vs)=1.8

* The toggle is bistable at the operating point, and a guess for QB was lost once gmin
* stepping took over, so QB and QQ are held through the operating point to start it
* cleared. Powering the comparator up late instead moved VREF's start by some mV.
.ic v(xcomp.qb)={vdd} v(xcomp.qq)=0

* branch current, read from a bench copy of one mirror unit as in the core bench
xcopy dcopy pg vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vcopies vcopy 0 {vdd}
vhold hold dcopy 0
ehold hold 0 xcore.ea 0 1
bcore icore 0 v=-2e6*i(vhold)

* Every edge is measured on its own, so that a missing edge fails its measure alone,
* and the post script pairs each crossing with the reset that follows it
.control
* slow_cold at code 64 runs near 1.3 MHz once extracted, so nine OSC rises need 7 us
tran 0.5n 7u 0 0.5n
meas tran iptat_ua avg v(icore) from=0 to=20n
meas tran vref_v avg v(vref) from=0 to=20n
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
