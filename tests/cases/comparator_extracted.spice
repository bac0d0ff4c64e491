* comparator, extracted by Magic
* Cut down by hand from signoff extract of the comparator at 3f8abb0: three devices and
* one to four capacitors on each net of the delay path.
.subckt comparator VDD VSS PWRUP PG VREF RAMP RST OSC
X2 t RAMP a t sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X65 VSS a c VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X88 VSS c cb VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw64 RST VSS 4.29078e-15
Cw130 VSS a 7.49585e-15
Cw132 VSS c 2.54099e-14
Cw133 VSS cb 2.93349e-15
Cw134 VSS cmp 4.41339e-15
Cw135 VSS d 4.14753e-15
Cw136 VSS d1 4.77038e-15
Cw137 VSS d2 4.85838e-15
Cw138 VSS d3 7.33019e-15
Cw153 VSS n1 4.43054e-15
Cw158 VSS q 9.62168e-15
Cw161 VSS rstb 5.07813e-15
Cw164 a c 3.0264e-15
Cw181 c cb 9.79e-16
Cw213 cmp q 4.7505e-16
Cw233 d q 1.60144e-14
Cw419 q rstb 1.07795e-14
.ends comparator
