* MOS characterisation: the core's geometries of both kinds over gate, drain and body voltage

* nfet terminals, and the pfet's as their mirror image about VSS
vg gn 0 0
vd dn 0 0
vb bn 0 0
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1
ebp bp 0 bn 0 -1

* pull-up and kick, tail, pair and loads, mirror, second stage, sense
vn1 dn dn1 0
xn1 dn1 gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
vn2 dn dn2 0
xn2 dn2 gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20
vn3 dn dn3 0
xn3 dn3 gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
vn4 dn dn4 0
xn4 dn4 gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
vn5 dn dn5 0
xn5 dn5 gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=4
vn6 dn dn6 0
xn6 dn6 gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1

vp1 dp dp1 0
xp1 dp1 gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
vp2 dp dp2 0
xp2 dp2 gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
vp3 dp dp3 0
xp3 dp3 gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
vp4 dp dp4 0
xp4 dp4 gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
vp5 dp dp5 0
xp5 dp5 gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=4
vp6 dp dp6 0
xp6 dp6 gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1

* Every sweep appends to one table. Each current column follows a copy of the gate
* voltage, and the drain and body voltages ride along, so a row carries its own bias.
.control
set num_threads=1
set appendwrite
set wr_singlescale
foreach vsb 0 1 2
  foreach vds 0.25 0.5 1 2 3
    let body = -$vsb
    alter vb dc = $&body
    alter vd dc = $vds
    dc vg 0 3.6 0.05
    wrdata mos_char.txt v(dn) v(bn) i(vn1) i(vn2) i(vn3) i(vn4) i(vn5) i(vn6) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6)
  end
end
quit
.endc
.end
