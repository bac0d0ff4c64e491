* ramp with a MiM unit whose width is no number
.subckt ramp VDD VSS PWRUP PG RST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RAMP
X0 RAMP VSS sky130_fd_pr__cap_mim_m3_1 l=1.97 w=wide
X2 RAMP b0 sky130_fd_pr__cap_mim_m3_1 l=1.97 w=1.97
.ends
