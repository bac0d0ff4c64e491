* ramp bench: ramp time from the reset's release to VREF at the lowest and highest trim codes

.param vdd=3.3
.param code=0
.param probe=0

* At the default reltol of 1e-3 the crossing moves by up to 0.1 % from run to run, which
* is 0.5 C of calibrated error, so the solution is held to 1e-5
.option reltol=1e-5

vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vpwrup pwrup 0 {vdd}
vtrim trim 0 {code*vdd}

* RST is high at the operating point, so the transient starts from it with C_T empty
vrst rst 0 pwl(0 {vdd*(1-probe)} 20n {vdd*(1-probe)} 22n 0)

* The mirror's charging current, with RAMP held at VREF / 2 by a bench conductance of
* 10 mS that is switched in for one operating point after the transients
bprobe ramp 0 i={probe}*1e-2*(v(ramp)-v(vref)/2)

xcore vdd vss pwrup pg ptat_core

* Dynamic gmin stepping from a poor guess can end on a false operating point of the
* core, with EC near -2.5e8 V and no current. The first guess is the live point at tt,
* and each operating point is the guess for the next one.
.param guess_pg={vdd-1.35} guess_ea=0.68 guess_eb=0.68 guess_ec=0.63 guess_x=1.11 guess_vs=1.8
.nodeset v(pg)={guess_pg} v(xcore.ea)={guess_ea} v(xcore.eb)={guess_eb} v(xcore.ec)={guess_ec}
+ v(xcore.x)={guess_x} v(xcore.vs)={guess_vs}

xvref vdd vss pg vref vref
xramp vdd vss pwrup pg rst trim trim trim trim trim trim trim ramp ramp

* branch current, read from a bench copy of one mirror unit as in the core bench
xcopy dcopy pg vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vcopies vcopy 0 {vdd}
vhold hold dcopy 0
ehold hold 0 xcore.ea 0 1
bcore icore 0 v=-2e6*i(vhold)

* all TRIM low, then all TRIM high from a new operating point, then the charging current
.control
tran 0.5n 0.35u 0 1n
meas tran iptat_low_ua avg v(icore) from=0 to=20n
meas tran vref_low_v avg v(vref) from=0 to=20n
meas tran trelease_low_s when v(rst)=v(half) fall=1
meas tran tcross_low_s when v(ramp)=v(vref) rise=1
meas tran vcross_low_v find v(vref) when v(ramp)=v(vref) rise=1

alterparam code=1
foreach net ea eb ec x vs
  let guess = v(xcore.$net)[0]
  alterparam guess_$net = $&guess
end
let guess = v(pg)[0]
alterparam guess_pg = $&guess
reset
tran 0.5n 0.6u 0 1n
meas tran iptat_top_ua avg v(icore) from=0 to=20n
meas tran vref_top_v avg v(vref) from=0 to=20n
meas tran trelease_top_s when v(rst)=v(half) fall=1
meas tran tcross_top_s when v(ramp)=v(vref) rise=1
meas tran vcross_top_v find v(vref) when v(ramp)=v(vref) rise=1

alterparam probe=1
foreach net ea eb ec x vs
  let guess = v(xcore.$net)[0]
  alterparam guess_$net = $&guess
end
let guess = v(pg)[0]
alterparam guess_pg = $&guess
reset
op
let iramp_ua = 1e4*(v(ramp)-v(vref)/2)
print iramp_ua
.endc

.end
