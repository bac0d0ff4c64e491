* ramp in the form of an extracted netlist, for the capacitance reader
.subckt ramp VDD VSS PWRUP PG RST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RAMP
X0 VSS RAMP sky130_fd_pr__cap_mim_m3_1 l=1.97 w=1.97
X1 VSS RAMP sky130_fd_pr__cap_mim_m3_1
+ l=1.97 w=1.97 m=2
X2 VSS b0 sky130_fd_pr__cap_mim_m3_1 l=1.97 w=1.97
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1.97 w=1.97
X4 RAMP RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X5 b0 TRIM0 RAMP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.5
Cw0 RAMP VSS 10.5f
Cw1 VDD RAMP 2e-15
Cw2 VDD VSS 100f
Cw3 b0 VSS 3f
Cw4 b0 RAMP 1f
.ends
