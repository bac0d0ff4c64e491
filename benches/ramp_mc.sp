* ramp mismatch run: ramp times at two codes, the code for 2.2 MHz at 27 C, and that code from 0 to 70 C

.param vdd=3.3
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1
* At the default reltol of 1e-3 the crossing moves by up to 0.1 % from run to run, which
* is 0.5 C of calibrated error, so the solution is held to 1e-5
.option reltol=1e-5

vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vpwrup pwrup 0 {vdd}
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}
vt4 trim4 0 {b4*vdd}
vt5 trim5 0 {b5*vdd}
vt6 trim6 0 {b6*vdd}

* RST is high at each operating point, so every transient starts from one with C_T
* empty, and the core current is read at each
vrst rst 0 pwl(0 {vdd} 20n {vdd} 22n 0)

xcore vdd vss pwrup pg ptat_core

* Dynamic gmin stepping from a poor guess can end on a false operating point of the
* core, with EC near -2.5e8 V and no current. The first guess is the live point at tt,
* and each operating point is the guess for the next one.
.param guess_pg={vdd-1.35} guess_ea=0.68 guess_eb=0.68 guess_ec=0.63 guess_x=1.11 guess_vs=1.8
.nodeset v(pg)={guess_pg} v(xcore.ea)={guess_ea} v(xcore.eb)={guess_eb} v(xcore.ec)={guess_ec}
+ v(xcore.x)={guess_x} v(xcore.vs)={guess_vs}

xvref vdd vss pg vref vref
xramp vdd vss pwrup pg rst trim0 trim1 trim2 trim3 trim4 trim5 trim6 ramp ramp

* branch current, read from a bench copy of one mirror unit as in the core bench
xcopy dcopy pg vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vcopies vcopy 0 {vdd}
vhold hold dcopy 0
ehold hold 0 xcore.ea 0 1
bcore icore 0 v=-2e6*i(vhold)

.control

* code 64 at 27 C
reset
option temp=27
tran 0.5n 0.35u 0 1n
meas tran iptat_ua avg v(icore) from=0 to=20n
meas tran vref_v avg v(vref) from=0 to=20n
meas tran trelease_s when v(rst)=v(half) fall=1
meas tran tcross_mid_s when v(ramp)=v(vref) rise=1
set release = $&trelease_s
set middle = $&tcross_mid_s

* code 0 at 27 C
alterparam b6=0
foreach net ea eb ec x vs
  let guess = v(xcore.$net)[0]
  alterparam guess_$net = $&guess
end
let guess = v(pg)[0]
alterparam guess_pg = $&guess
reset
option temp=27
tran 0.5n 0.3u 0 1n
meas tran iptat_zero_ua avg v(icore) from=0 to=20n
meas tran tcross_zero_s when v(ramp)=v(vref) rise=1

* The ramp time is linear in the switched capacitance, so two codes give the code for
* 2.2 MHz with t_d = 10 ns. It is rounded and held inside the bank. Measures belong
* to the plot of their own analysis, so the first run's are kept in variables.
let target_s = 1 / (2 * 2.2e6) - 10e-9
let code_solved = 64 * (target_s - tcross_zero_s + $release) / ($middle - tcross_zero_s)
let code = floor(code_solved + 0.5)
if code lt 0
  let code = 0
end
if code gt 127
  let code = 127
end
print code_solved
print code
let rest = code
let bit6 = floor(rest / 64)
let rest = rest - 64 * bit6
let bit5 = floor(rest / 32)
let rest = rest - 32 * bit5
let bit4 = floor(rest / 16)
let rest = rest - 16 * bit4
let bit3 = floor(rest / 8)
let rest = rest - 8 * bit3
let bit2 = floor(rest / 4)
let rest = rest - 4 * bit2
let bit1 = floor(rest / 2)
let bit0 = rest - 2 * bit1
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
alterparam b4 = $&bit4
alterparam b5 = $&bit5
alterparam b6 = $&bit6

* the trimmed code at 27 C, then over 0 to 70 C
foreach net ea eb ec x vs
  let guess = v(xcore.$net)[0]
  alterparam guess_$net = $&guess
end
let guess = v(pg)[0]
alterparam guess_pg = $&guess
reset
option temp=27
tran 0.5n 0.3u 0 1n
meas tran iptat_trim_ua avg v(icore) from=0 to=20n
meas tran tcross_trim_s when v(ramp)=v(vref) rise=1

foreach net ea eb ec x vs
  let guess = v(xcore.$net)[0]
  alterparam guess_$net = $&guess
end
let guess = v(pg)[0]
alterparam guess_pg = $&guess
reset
option temp=0
tran 0.5n 0.3u 0 1n
meas tran iptat_0c_ua avg v(icore) from=0 to=20n
meas tran tcross_0c_s when v(ramp)=v(vref) rise=1

foreach net ea eb ec x vs
  let guess = v(xcore.$net)[0]
  alterparam guess_$net = $&guess
end
let guess = v(pg)[0]
alterparam guess_pg = $&guess
reset
option temp=17.5
tran 0.5n 0.3u 0 1n
meas tran iptat_17p5c_ua avg v(icore) from=0 to=20n
meas tran tcross_17p5c_s when v(ramp)=v(vref) rise=1

foreach net ea eb ec x vs
  let guess = v(xcore.$net)[0]
  alterparam guess_$net = $&guess
end
let guess = v(pg)[0]
alterparam guess_pg = $&guess
reset
option temp=35
tran 0.5n 0.3u 0 1n
meas tran iptat_35c_ua avg v(icore) from=0 to=20n
meas tran tcross_35c_s when v(ramp)=v(vref) rise=1

foreach net ea eb ec x vs
  let guess = v(xcore.$net)[0]
  alterparam guess_$net = $&guess
end
let guess = v(pg)[0]
alterparam guess_pg = $&guess
reset
option temp=52.5
tran 0.5n 0.3u 0 1n
meas tran iptat_52p5c_ua avg v(icore) from=0 to=20n
meas tran tcross_52p5c_s when v(ramp)=v(vref) rise=1

foreach net ea eb ec x vs
  let guess = v(xcore.$net)[0]
  alterparam guess_$net = $&guess
end
let guess = v(pg)[0]
alterparam guess_pg = $&guess
reset
option temp=70
tran 0.5n 0.3u 0 1n
meas tran iptat_70c_ua avg v(icore) from=0 to=20n
meas tran tcross_70c_s when v(ramp)=v(vref) rise=1
.endc

.end
