* ramp time from the reset's release to VREF at every trim code, at 27 C

.param vdd=3.3
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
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

* RST is high at each operating point, so every transient starts with C_T empty
vrst rst 0 pwl(0 {vdd} 20n {vdd} 22n 0)

xcore vdd vss pwrup pg ptat_core

* guesses near the live point at tt, against the core's false operating point
.nodeset v(pg)={vdd-1.35} v(xcore.ea)=0.68 v(xcore.eb)=0.68 v(xcore.ec)=0.63
xvref vdd vss pg vref vref
xramp vdd vss pwrup pg rst trim0 trim1 trim2 trim3 trim4 trim5 trim6 ramp ramp

.control
option temp=27
let code = 0
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let value = rest - 2 * floor(rest / 2)
    alterparam b$&bit = $&value
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  reset
  tran 0.5n 0.5u 0 1n
  meas tran trelease when v(rst)=v(half) fall=1
  meas tran tcross when v(ramp)=v(vref) rise=1
  let ramp_ns = 1e9 * (tcross - trelease)
  echo "ramp_ns_$&code = $&ramp_ns"
  let code = code + 1
end
.endc

.end
