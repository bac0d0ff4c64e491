v {xschem version=3.4.7 file_version=1.2
* written by thrsize emit from the cell dict of pnp_array
}
G {}
K {}
V {}
S {}
E {}
T {pnp} -150 -10 0 0 0.3 0.3 {}
T {pnp} -150 -210 0 0 0.3 0.3 {}
T {pnp} -150 -410 0 0 0.3 0.3 {}
N 20 30 20 50 {lab=VSS}
N 20 -50 20 -30 {lab=E8}
N 320 30 320 50 {lab=VSS}
N 320 -50 320 -30 {lab=E8}
N 620 30 620 50 {lab=VSS}
N 620 -50 620 -30 {lab=E8}
N 20 -170 20 -150 {lab=VSS}
N 20 -250 20 -230 {lab=E8}
N 320 -170 320 -150 {lab=VSS}
N 320 -250 320 -230 {lab=E1}
N 620 -170 620 -150 {lab=VSS}
N 620 -250 620 -230 {lab=E8}
N 20 -370 20 -350 {lab=VSS}
N 20 -450 20 -430 {lab=E8}
N 320 -370 320 -350 {lab=VSS}
N 320 -450 320 -430 {lab=E8}
N 620 -370 620 -350 {lab=VSS}
N 620 -450 620 -430 {lab=E8}
C {devices/iopin.sym} -300 -440 0 0 {name=p1 lab=E1}
C {devices/iopin.sym} -300 -400 0 0 {name=p2 lab=E8}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q8F
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=E8}
C {sky130_fd_pr/pnp_05v5.sym} 300 0 0 0 {name=Q8G
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 50 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l6 sig_type=std_logic lab=E8}
C {sky130_fd_pr/pnp_05v5.sym} 600 0 0 0 {name=Q8H
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l9 sig_type=std_logic lab=E8}
C {sky130_fd_pr/pnp_05v5.sym} 0 -200 0 0 {name=Q8D
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l12 sig_type=std_logic lab=E8}
C {sky130_fd_pr/pnp_05v5.sym} 300 -200 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l15 sig_type=std_logic lab=E1}
C {sky130_fd_pr/pnp_05v5.sym} 600 -200 0 0 {name=Q8E
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l18 sig_type=std_logic lab=E8}
C {sky130_fd_pr/pnp_05v5.sym} 0 -400 0 0 {name=Q8A
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l21 sig_type=std_logic lab=E8}
C {sky130_fd_pr/pnp_05v5.sym} 300 -400 0 0 {name=Q8B
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l24 sig_type=std_logic lab=E8}
C {sky130_fd_pr/pnp_05v5.sym} 600 -400 0 0 {name=Q8C
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l27 sig_type=std_logic lab=E8}
