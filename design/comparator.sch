v {xschem version=3.4.7 file_version=1.2
* written by thrsize emit from the cell dict of comparator
}
G {}
K {}
V {}
S {}
E {}
T {fast} -150 -10 0 0 0.3 0.3 {}
T {power} -150 -210 0 0 0.3 0.3 {}
N 20 30 20 50 {lab=VDD}
N 20 -50 20 -30 {lab=VDD}
N 20 0 120 0 {lab=VDD}
N 320 30 320 50 {lab=T}
N 320 -50 320 -30 {lab=VDD}
N 320 0 420 0 {lab=VDD}
N 620 30 620 50 {lab=T}
N 620 -50 620 -30 {lab=VDD}
N 620 0 720 0 {lab=VDD}
N 920 30 920 50 {lab=T}
N 920 -50 920 -30 {lab=VDD}
N 920 0 1020 0 {lab=VDD}
N 1220 30 1220 50 {lab=T}
N 1220 -50 1220 -30 {lab=VDD}
N 1220 0 1320 0 {lab=VDD}
N 1520 30 1520 50 {lab=T}
N 1520 -50 1520 -30 {lab=VDD}
N 1520 0 1620 0 {lab=VDD}
N 1820 30 1820 50 {lab=T}
N 1820 -50 1820 -30 {lab=VDD}
N 1820 0 1920 0 {lab=VDD}
N 2120 30 2120 50 {lab=T}
N 2120 -50 2120 -30 {lab=VDD}
N 2120 0 2220 0 {lab=VDD}
N 2420 30 2420 50 {lab=T}
N 2420 -50 2420 -30 {lab=VDD}
N 2420 0 2520 0 {lab=VDD}
N 2720 30 2720 50 {lab=T}
N 2720 -50 2720 -30 {lab=VDD}
N 2720 0 2820 0 {lab=VDD}
N 3020 30 3020 50 {lab=T}
N 3020 -50 3020 -30 {lab=VDD}
N 3020 0 3120 0 {lab=VDD}
N 3320 30 3320 50 {lab=VDD}
N 3320 -50 3320 -30 {lab=VDD}
N 3320 0 3420 0 {lab=VDD}
N 3620 -50 3620 -30 {lab=VSS}
N 3620 30 3620 50 {lab=VSS}
N 3620 0 3720 0 {lab=VSS}
N 3920 -50 3920 -30 {lab=VSS}
N 3920 30 3920 50 {lab=VSS}
N 3920 0 4020 0 {lab=VSS}
N 4220 -50 4220 -30 {lab=VSS}
N 4220 30 4220 50 {lab=VSS}
N 4220 0 4320 0 {lab=VSS}
N 4520 30 4520 50 {lab=T}
N 4520 -50 4520 -30 {lab=T}
N 4520 0 4620 0 {lab=T}
N 4820 30 4820 50 {lab=A}
N 4820 -50 4820 -30 {lab=T}
N 4820 0 4920 0 {lab=T}
N 5120 30 5120 50 {lab=B}
N 5120 -50 5120 -30 {lab=T}
N 5120 0 5220 0 {lab=T}
N 5420 30 5420 50 {lab=B}
N 5420 -50 5420 -30 {lab=T}
N 5420 0 5520 0 {lab=T}
N 5720 30 5720 50 {lab=A}
N 5720 -50 5720 -30 {lab=T}
N 5720 0 5820 0 {lab=T}
N 6020 30 6020 50 {lab=T}
N 6020 -50 6020 -30 {lab=T}
N 6020 0 6120 0 {lab=T}
N 6320 -50 6320 -30 {lab=B}
N 6320 30 6320 50 {lab=VSS}
N 6320 0 6420 0 {lab=VSS}
N 6620 -50 6620 -30 {lab=A}
N 6620 30 6620 50 {lab=VSS}
N 6620 0 6720 0 {lab=VSS}
N 6920 -50 6920 -30 {lab=A}
N 6920 30 6920 50 {lab=VSS}
N 6920 0 7020 0 {lab=VSS}
N 7220 -50 7220 -30 {lab=C}
N 7220 30 7220 50 {lab=VSS}
N 7220 0 7320 0 {lab=VSS}
N 7520 -50 7520 -30 {lab=C}
N 7520 30 7520 50 {lab=VSS}
N 7520 0 7620 0 {lab=VSS}
N 7820 30 7820 50 {lab=VDD}
N 7820 -50 7820 -30 {lab=VDD}
N 7820 0 7920 0 {lab=VDD}
N 8120 30 8120 50 {lab=C}
N 8120 -50 8120 -30 {lab=VDD}
N 8120 0 8220 0 {lab=VDD}
N 8420 30 8420 50 {lab=C}
N 8420 -50 8420 -30 {lab=VDD}
N 8420 0 8520 0 {lab=VDD}
N 8720 30 8720 50 {lab=C}
N 8720 -50 8720 -30 {lab=VDD}
N 8720 0 8820 0 {lab=VDD}
N 9020 30 9020 50 {lab=VDD}
N 9020 -50 9020 -30 {lab=VDD}
N 9020 0 9120 0 {lab=VDD}
N 9320 30 9320 50 {lab=CB}
N 9320 -50 9320 -30 {lab=VDD}
N 9320 0 9420 0 {lab=VDD}
N 9620 -50 9620 -30 {lab=CB}
N 9620 30 9620 50 {lab=VSS}
N 9620 0 9720 0 {lab=VSS}
N 9920 -50 9920 -30 {lab=CMP}
N 9920 30 9920 50 {lab=VSS}
N 9920 0 10020 0 {lab=VSS}
N 10220 30 10220 50 {lab=CMP}
N 10220 -50 10220 -30 {lab=VDD}
N 10220 0 10320 0 {lab=VDD}
N 10520 30 10520 50 {lab=N1_p1}
N 10520 -50 10520 -30 {lab=VDD}
N 10520 0 10620 0 {lab=VDD}
N 10820 30 10820 50 {lab=N1}
N 10820 -50 10820 -30 {lab=N1_p1}
N 10820 0 10920 0 {lab=VDD}
N 11120 -50 11120 -30 {lab=N1}
N 11120 30 11120 50 {lab=VSS}
N 11120 0 11220 0 {lab=VSS}
N 11420 -50 11420 -30 {lab=N1}
N 11420 30 11420 50 {lab=VSS}
N 11420 0 11520 0 {lab=VSS}
N 11720 -50 11720 -30 {lab=Q}
N 11720 30 11720 50 {lab=VSS}
N 11720 0 11820 0 {lab=VSS}
N 12020 -50 12020 -30 {lab=Q}
N 12020 30 12020 50 {lab=VSS}
N 12020 0 12120 0 {lab=VSS}
N 12320 -50 12320 -30 {lab=Q}
N 12320 30 12320 50 {lab=VSS}
N 12320 0 12420 0 {lab=VSS}
N 12620 30 12620 50 {lab=NQ_p1}
N 12620 -50 12620 -30 {lab=VDD}
N 12620 0 12720 0 {lab=VDD}
N 12920 30 12920 50 {lab=NQ_p2}
N 12920 -50 12920 -30 {lab=NQ_p1}
N 12920 0 13020 0 {lab=VDD}
N 13220 30 13220 50 {lab=Q}
N 13220 -50 13220 -30 {lab=NQ_p2}
N 13220 0 13320 0 {lab=VDD}
N 13520 30 13520 50 {lab=RSTB}
N 13520 -50 13520 -30 {lab=VDD}
N 13520 0 13620 0 {lab=VDD}
N 13820 -50 13820 -30 {lab=RSTB}
N 13820 30 13820 50 {lab=VSS}
N 13820 0 13920 0 {lab=VSS}
N 14120 -50 14120 -30 {lab=RST}
N 14120 30 14120 50 {lab=VSS}
N 14120 0 14220 0 {lab=VSS}
N 14420 30 14420 50 {lab=RST}
N 14420 -50 14420 -30 {lab=VDD}
N 14420 0 14520 0 {lab=VDD}
N 14720 30 14720 50 {lab=D1}
N 14720 -50 14720 -30 {lab=VDD}
N 14720 0 14820 0 {lab=VDD}
N 15020 -50 15020 -30 {lab=D1}
N 15020 30 15020 50 {lab=VSS}
N 15020 0 15120 0 {lab=VSS}
N 15320 -50 15320 -30 {lab=D2}
N 15320 30 15320 50 {lab=VSS}
N 15320 0 15420 0 {lab=VSS}
N 15620 30 15620 50 {lab=D2}
N 15620 -50 15620 -30 {lab=VDD}
N 15620 0 15720 0 {lab=VDD}
N 15920 30 15920 50 {lab=D3}
N 15920 -50 15920 -30 {lab=VDD}
N 15920 0 16020 0 {lab=VDD}
N 16220 -50 16220 -30 {lab=D3}
N 16220 30 16220 50 {lab=VSS}
N 16220 0 16320 0 {lab=VSS}
N 16520 -50 16520 -30 {lab=D}
N 16520 30 16520 50 {lab=VSS}
N 16520 0 16620 0 {lab=VSS}
N 16820 30 16820 50 {lab=D}
N 16820 -50 16820 -30 {lab=VDD}
N 16820 0 16920 0 {lab=VDD}
N 17120 30 17120 50 {lab=F3}
N 17120 -50 17120 -30 {lab=VDD}
N 17120 0 17220 0 {lab=VDD}
N 17420 30 17420 50 {lab=F3}
N 17420 -50 17420 -30 {lab=VDD}
N 17420 0 17520 0 {lab=VDD}
N 17720 30 17720 50 {lab=F3}
N 17720 -50 17720 -30 {lab=VDD}
N 17720 0 17820 0 {lab=VDD}
N 18020 -50 18020 -30 {lab=F3_n1}
N 18020 30 18020 50 {lab=VSS}
N 18020 0 18120 0 {lab=VSS}
N 18320 -50 18320 -30 {lab=F3_n2}
N 18320 30 18320 50 {lab=F3_n1}
N 18320 0 18420 0 {lab=VSS}
N 18620 -50 18620 -30 {lab=F3}
N 18620 30 18620 50 {lab=F3_n2}
N 18620 0 18720 0 {lab=VSS}
N 18920 -50 18920 -30 {lab=F2_n1}
N 18920 30 18920 50 {lab=VSS}
N 18920 0 19020 0 {lab=VSS}
N 19220 -50 19220 -30 {lab=F2_n2}
N 19220 30 19220 50 {lab=F2_n1}
N 19220 0 19320 0 {lab=VSS}
N 19520 -50 19520 -30 {lab=F2}
N 19520 30 19520 50 {lab=F2_n2}
N 19520 0 19620 0 {lab=VSS}
N 19820 30 19820 50 {lab=F2}
N 19820 -50 19820 -30 {lab=VDD}
N 19820 0 19920 0 {lab=VDD}
N 20120 30 20120 50 {lab=F2}
N 20120 -50 20120 -30 {lab=VDD}
N 20120 0 20220 0 {lab=VDD}
N 20420 30 20420 50 {lab=F2}
N 20420 -50 20420 -30 {lab=VDD}
N 20420 0 20520 0 {lab=VDD}
N 20720 30 20720 50 {lab=F1}
N 20720 -50 20720 -30 {lab=VDD}
N 20720 0 20820 0 {lab=VDD}
N 21020 30 21020 50 {lab=F1}
N 21020 -50 21020 -30 {lab=VDD}
N 21020 0 21120 0 {lab=VDD}
N 21320 -50 21320 -30 {lab=F1_n1}
N 21320 30 21320 50 {lab=VSS}
N 21320 0 21420 0 {lab=VSS}
N 21620 -50 21620 -30 {lab=F1}
N 21620 30 21620 50 {lab=F1_n1}
N 21620 0 21720 0 {lab=VSS}
N 21920 -50 21920 -30 {lab=F4_n1}
N 21920 30 21920 50 {lab=VSS}
N 21920 0 22020 0 {lab=VSS}
N 22220 -50 22220 -30 {lab=F4_n2}
N 22220 30 22220 50 {lab=F4_n1}
N 22220 0 22320 0 {lab=VSS}
N 22520 -50 22520 -30 {lab=F4}
N 22520 30 22520 50 {lab=F4_n2}
N 22520 0 22620 0 {lab=VSS}
N 22820 30 22820 50 {lab=F4}
N 22820 -50 22820 -30 {lab=VDD}
N 22820 0 22920 0 {lab=VDD}
N 23120 30 23120 50 {lab=F4}
N 23120 -50 23120 -30 {lab=VDD}
N 23120 0 23220 0 {lab=VDD}
N 23420 30 23420 50 {lab=F4}
N 23420 -50 23420 -30 {lab=VDD}
N 23420 0 23520 0 {lab=VDD}
N 23720 30 23720 50 {lab=QQ}
N 23720 -50 23720 -30 {lab=VDD}
N 23720 0 23820 0 {lab=VDD}
N 24020 30 24020 50 {lab=QQ}
N 24020 -50 24020 -30 {lab=VDD}
N 24020 0 24120 0 {lab=VDD}
N 24320 -50 24320 -30 {lab=FQ_n1}
N 24320 30 24320 50 {lab=VSS}
N 24320 0 24420 0 {lab=VSS}
N 24620 -50 24620 -30 {lab=QQ}
N 24620 30 24620 50 {lab=FQ_n1}
N 24620 0 24720 0 {lab=VSS}
N 24920 -50 24920 -30 {lab=FB_n1}
N 24920 30 24920 50 {lab=VSS}
N 24920 0 25020 0 {lab=VSS}
N 25220 -50 25220 -30 {lab=FB_n2}
N 25220 30 25220 50 {lab=FB_n1}
N 25220 0 25320 0 {lab=VSS}
N 25520 -50 25520 -30 {lab=QB}
N 25520 30 25520 50 {lab=FB_n2}
N 25520 0 25620 0 {lab=VSS}
N 25820 30 25820 50 {lab=QB}
N 25820 -50 25820 -30 {lab=VDD}
N 25820 0 25920 0 {lab=VDD}
N 26120 30 26120 50 {lab=QB}
N 26120 -50 26120 -30 {lab=VDD}
N 26120 0 26220 0 {lab=VDD}
N 26420 30 26420 50 {lab=QB}
N 26420 -50 26420 -30 {lab=VDD}
N 26420 0 26520 0 {lab=VDD}
N 26720 30 26720 50 {lab=OSC}
N 26720 -50 26720 -30 {lab=VDD}
N 26720 0 26820 0 {lab=VDD}
N 27020 -50 27020 -30 {lab=OSC}
N 27020 30 27020 50 {lab=VSS}
N 27020 0 27120 0 {lab=VSS}
N 20 -250 20 -230 {lab=PD}
N 20 -170 20 -150 {lab=VSS}
N 20 -200 120 -200 {lab=VSS}
N 320 -170 320 -150 {lab=PD}
N 320 -250 320 -230 {lab=VDD}
N 320 -200 420 -200 {lab=VDD}
C {devices/iopin.sym} -300 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=PWRUP}
C {devices/iopin.sym} -300 -120 0 0 {name=p4 lab=PG}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} -300 -40 0 0 {name=p6 lab=RAMP}
C {devices/iopin.sym} -300 0 0 0 {name=p7 lab=RST}
C {devices/iopin.sym} -300 40 0 0 {name=p8 lab=OSC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MTX1
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MT1
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 50 0 1 {name=l5 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MT2
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 50 0 1 {name=l9 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MT3
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 50 0 1 {name=l13 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MT4
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l17 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MT5
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l21 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MT6
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l25 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MT7
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l29 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MT8
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l33 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 0 0 0 {name=MT9
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 50 0 1 {name=l37 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l38 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=MT10
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 50 0 1 {name=l41 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l42 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 0 0 0 {name=MTX2
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 50 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=MCF1
model=nfet_g5v0d10v5
W=10.0
L=10.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -50 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l50 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3620 50 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 0 0 0 {name=MCF2
model=nfet_g5v0d10v5
W=10.0
L=10.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -50 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l54 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3920 50 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 0 0 0 {name=MCF3
model=nfet_g5v0d10v5
W=10.0
L=10.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -50 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l58 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 4220 50 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 0 0 0 {name=MIX1
model=pfet_g5v0d10v5
W=10.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 50 0 1 {name=l61 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l62 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 4520 -50 0 1 {name=l63 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l64 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 0 0 0 {name=MI1A
model=pfet_g5v0d10v5
W=10.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 50 0 1 {name=l65 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l66 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 4820 -50 0 1 {name=l67 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l68 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5100 0 0 0 {name=MI2A
model=pfet_g5v0d10v5
W=10.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 50 0 1 {name=l69 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l70 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 5120 -50 0 1 {name=l71 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 5220 0 0 1 {name=l72 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 0 0 0 {name=MI2B
model=pfet_g5v0d10v5
W=10.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 50 0 1 {name=l73 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l74 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 5420 -50 0 1 {name=l75 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 5520 0 0 1 {name=l76 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5700 0 0 0 {name=MI1B
model=pfet_g5v0d10v5
W=10.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 50 0 1 {name=l77 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l78 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 5720 -50 0 1 {name=l79 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 5820 0 0 1 {name=l80 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6000 0 0 0 {name=MIX2
model=pfet_g5v0d10v5
W=10.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 50 0 1 {name=l81 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l82 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 6020 -50 0 1 {name=l83 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 6120 0 0 1 {name=l84 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 0 0 0 {name=MLB
model=nfet_g5v0d10v5
W=6.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6320 -50 0 1 {name=l85 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l86 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 6320 50 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6420 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6600 0 0 0 {name=MLA
model=nfet_g5v0d10v5
W=6.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 -50 0 1 {name=l89 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 6580 0 0 0 {name=l90 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 6620 50 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6720 0 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6900 0 0 0 {name=MCA
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6920 -50 0 1 {name=l93 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 6880 0 0 0 {name=l94 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 6920 50 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7020 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7200 0 0 0 {name=MN21
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 7220 -50 0 1 {name=l97 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 7180 0 0 0 {name=l98 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 7220 50 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7320 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7500 0 0 0 {name=MCC
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 7520 -50 0 1 {name=l101 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 7480 0 0 0 {name=l102 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 7520 50 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7620 0 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7800 0 0 0 {name=MSX1
model=pfet_g5v0d10v5
W=4.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 7820 50 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7780 0 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7820 -50 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7920 0 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8100 0 0 0 {name=MS1
model=pfet_g5v0d10v5
W=4.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 8120 50 0 1 {name=l109 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 8080 0 0 0 {name=l110 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 8120 -50 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8220 0 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8400 0 0 0 {name=MS2
model=pfet_g5v0d10v5
W=4.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 8420 50 0 1 {name=l113 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 8380 0 0 0 {name=l114 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 8420 -50 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8520 0 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8700 0 0 0 {name=MS3
model=pfet_g5v0d10v5
W=4.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 8720 50 0 1 {name=l117 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 8680 0 0 0 {name=l118 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 8720 -50 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8820 0 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9000 0 0 0 {name=MSX2
model=pfet_g5v0d10v5
W=4.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 9020 50 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8980 0 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9020 -50 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9120 0 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9300 0 0 0 {name=MPCB
model=pfet_g5v0d10v5
W=0.42
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 9320 50 0 1 {name=l125 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 9280 0 0 0 {name=l126 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 9320 -50 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9420 0 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9600 0 0 0 {name=MNCB
model=nfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 9620 -50 0 1 {name=l129 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 9580 0 0 0 {name=l130 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 9620 50 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9720 0 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9900 0 0 0 {name=MNCM
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 9920 -50 0 1 {name=l133 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 9880 0 0 0 {name=l134 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 9920 50 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 10020 0 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10200 0 0 0 {name=MPCM
model=pfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 10220 50 0 1 {name=l137 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 10180 0 0 0 {name=l138 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 10220 -50 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 10320 0 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10500 0 0 0 {name=MPN11
model=pfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 10520 50 0 1 {name=l141 sig_type=std_logic lab=N1_p1}
C {devices/lab_pin.sym} 10480 0 0 0 {name=l142 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 10520 -50 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 10620 0 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10800 0 0 0 {name=MPN12
model=pfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 10820 50 0 1 {name=l145 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 10780 0 0 0 {name=l146 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 10820 -50 0 1 {name=l147 sig_type=std_logic lab=N1_p1}
C {devices/lab_pin.sym} 10920 0 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 11100 0 0 0 {name=MNN11
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 11120 -50 0 1 {name=l149 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 11080 0 0 0 {name=l150 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 11120 50 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 11220 0 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 11400 0 0 0 {name=MNN12
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 11420 -50 0 1 {name=l153 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 11380 0 0 0 {name=l154 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 11420 50 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 11520 0 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 11700 0 0 0 {name=MNNQ1
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 11720 -50 0 1 {name=l157 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 11680 0 0 0 {name=l158 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 11720 50 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 11820 0 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 12000 0 0 0 {name=MNNQ2
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 12020 -50 0 1 {name=l161 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 11980 0 0 0 {name=l162 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 12020 50 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 12120 0 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 12300 0 0 0 {name=MNNQ3
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 12320 -50 0 1 {name=l165 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 12280 0 0 0 {name=l166 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 12320 50 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 12420 0 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 12600 0 0 0 {name=MPNQ1
model=pfet_g5v0d10v5
W=9.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 12620 50 0 1 {name=l169 sig_type=std_logic lab=NQ_p1}
C {devices/lab_pin.sym} 12580 0 0 0 {name=l170 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 12620 -50 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 12720 0 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 12900 0 0 0 {name=MPNQ2
model=pfet_g5v0d10v5
W=9.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 12920 50 0 1 {name=l173 sig_type=std_logic lab=NQ_p2}
C {devices/lab_pin.sym} 12880 0 0 0 {name=l174 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 12920 -50 0 1 {name=l175 sig_type=std_logic lab=NQ_p1}
C {devices/lab_pin.sym} 13020 0 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 13200 0 0 0 {name=MPNQ3
model=pfet_g5v0d10v5
W=9.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 13220 50 0 1 {name=l177 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 13180 0 0 0 {name=l178 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 13220 -50 0 1 {name=l179 sig_type=std_logic lab=NQ_p2}
C {devices/lab_pin.sym} 13320 0 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 13500 0 0 0 {name=MPRB
model=pfet_g5v0d10v5
W=3.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 13520 50 0 1 {name=l181 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 13480 0 0 0 {name=l182 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 13520 -50 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 13620 0 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 13800 0 0 0 {name=MNRB
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 13820 -50 0 1 {name=l185 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 13780 0 0 0 {name=l186 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 13820 50 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 13920 0 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 14100 0 0 0 {name=MNRD
model=nfet_g5v0d10v5
W=3.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 14120 -50 0 1 {name=l189 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 14080 0 0 0 {name=l190 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 14120 50 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 14220 0 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 14400 0 0 0 {name=MPRD
model=pfet_g5v0d10v5
W=6.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 14420 50 0 1 {name=l193 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 14380 0 0 0 {name=l194 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 14420 -50 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 14520 0 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 14700 0 0 0 {name=MPDL1
model=pfet_g5v0d10v5
W=4.0
L=1.8
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 14720 50 0 1 {name=l197 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 14680 0 0 0 {name=l198 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 14720 -50 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 14820 0 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 15000 0 0 0 {name=MNDL1
model=nfet_g5v0d10v5
W=2.0
L=1.8
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 15020 -50 0 1 {name=l201 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 14980 0 0 0 {name=l202 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 15020 50 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 15120 0 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 15300 0 0 0 {name=MNDL2
model=nfet_g5v0d10v5
W=2.0
L=1.8
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 15320 -50 0 1 {name=l205 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 15280 0 0 0 {name=l206 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 15320 50 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 15420 0 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 15600 0 0 0 {name=MPDL2
model=pfet_g5v0d10v5
W=4.0
L=1.8
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 15620 50 0 1 {name=l209 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 15580 0 0 0 {name=l210 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 15620 -50 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 15720 0 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 15900 0 0 0 {name=MPDL3
model=pfet_g5v0d10v5
W=4.0
L=1.8
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 15920 50 0 1 {name=l213 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 15880 0 0 0 {name=l214 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 15920 -50 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 16020 0 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 16200 0 0 0 {name=MNDL3
model=nfet_g5v0d10v5
W=2.0
L=1.8
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 16220 -50 0 1 {name=l217 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 16180 0 0 0 {name=l218 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 16220 50 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 16320 0 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 16500 0 0 0 {name=MNDL4
model=nfet_g5v0d10v5
W=2.0
L=1.8
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 16520 -50 0 1 {name=l221 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 16480 0 0 0 {name=l222 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 16520 50 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 16620 0 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 16800 0 0 0 {name=MPDL4
model=pfet_g5v0d10v5
W=4.0
L=1.8
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 16820 50 0 1 {name=l225 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 16780 0 0 0 {name=l226 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 16820 -50 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 16920 0 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 17100 0 0 0 {name=MPF31
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 17120 50 0 1 {name=l229 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 17080 0 0 0 {name=l230 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 17120 -50 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 17220 0 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 17400 0 0 0 {name=MPF32
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 17420 50 0 1 {name=l233 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 17380 0 0 0 {name=l234 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 17420 -50 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 17520 0 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 17700 0 0 0 {name=MPF33
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 17720 50 0 1 {name=l237 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 17680 0 0 0 {name=l238 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 17720 -50 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 17820 0 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 18000 0 0 0 {name=MNF31
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 18020 -50 0 1 {name=l241 sig_type=std_logic lab=F3_n1}
C {devices/lab_pin.sym} 17980 0 0 0 {name=l242 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 18020 50 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 18120 0 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 18300 0 0 0 {name=MNF32
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 18320 -50 0 1 {name=l245 sig_type=std_logic lab=F3_n2}
C {devices/lab_pin.sym} 18280 0 0 0 {name=l246 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 18320 50 0 1 {name=l247 sig_type=std_logic lab=F3_n1}
C {devices/lab_pin.sym} 18420 0 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 18600 0 0 0 {name=MNF33
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 18620 -50 0 1 {name=l249 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 18580 0 0 0 {name=l250 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 18620 50 0 1 {name=l251 sig_type=std_logic lab=F3_n2}
C {devices/lab_pin.sym} 18720 0 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 18900 0 0 0 {name=MNF21
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 18920 -50 0 1 {name=l253 sig_type=std_logic lab=F2_n1}
C {devices/lab_pin.sym} 18880 0 0 0 {name=l254 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 18920 50 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 19020 0 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 19200 0 0 0 {name=MNF22
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 19220 -50 0 1 {name=l257 sig_type=std_logic lab=F2_n2}
C {devices/lab_pin.sym} 19180 0 0 0 {name=l258 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 19220 50 0 1 {name=l259 sig_type=std_logic lab=F2_n1}
C {devices/lab_pin.sym} 19320 0 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 19500 0 0 0 {name=MNF23
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 19520 -50 0 1 {name=l261 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 19480 0 0 0 {name=l262 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 19520 50 0 1 {name=l263 sig_type=std_logic lab=F2_n2}
C {devices/lab_pin.sym} 19620 0 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 19800 0 0 0 {name=MPF21
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 19820 50 0 1 {name=l265 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 19780 0 0 0 {name=l266 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 19820 -50 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 19920 0 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 20100 0 0 0 {name=MPF22
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20120 50 0 1 {name=l269 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 20080 0 0 0 {name=l270 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 20120 -50 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20220 0 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 20400 0 0 0 {name=MPF23
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20420 50 0 1 {name=l273 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 20380 0 0 0 {name=l274 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 20420 -50 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20520 0 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 20700 0 0 0 {name=MPF11
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20720 50 0 1 {name=l277 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 20680 0 0 0 {name=l278 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 20720 -50 0 1 {name=l279 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20820 0 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 21000 0 0 0 {name=MPF12
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 21020 50 0 1 {name=l281 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 20980 0 0 0 {name=l282 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 21020 -50 0 1 {name=l283 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 21120 0 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 21300 0 0 0 {name=MNF11
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 21320 -50 0 1 {name=l285 sig_type=std_logic lab=F1_n1}
C {devices/lab_pin.sym} 21280 0 0 0 {name=l286 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 21320 50 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 21420 0 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 21600 0 0 0 {name=MNF12
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 21620 -50 0 1 {name=l289 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 21580 0 0 0 {name=l290 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 21620 50 0 1 {name=l291 sig_type=std_logic lab=F1_n1}
C {devices/lab_pin.sym} 21720 0 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 21900 0 0 0 {name=MNF41
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 21920 -50 0 1 {name=l293 sig_type=std_logic lab=F4_n1}
C {devices/lab_pin.sym} 21880 0 0 0 {name=l294 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 21920 50 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 22020 0 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 22200 0 0 0 {name=MNF42
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 22220 -50 0 1 {name=l297 sig_type=std_logic lab=F4_n2}
C {devices/lab_pin.sym} 22180 0 0 0 {name=l298 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 22220 50 0 1 {name=l299 sig_type=std_logic lab=F4_n1}
C {devices/lab_pin.sym} 22320 0 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 22500 0 0 0 {name=MNF43
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 22520 -50 0 1 {name=l301 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 22480 0 0 0 {name=l302 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 22520 50 0 1 {name=l303 sig_type=std_logic lab=F4_n2}
C {devices/lab_pin.sym} 22620 0 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 22800 0 0 0 {name=MPF41
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 22820 50 0 1 {name=l305 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 22780 0 0 0 {name=l306 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 22820 -50 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 22920 0 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 23100 0 0 0 {name=MPF42
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 23120 50 0 1 {name=l309 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 23080 0 0 0 {name=l310 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 23120 -50 0 1 {name=l311 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 23220 0 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 23400 0 0 0 {name=MPF43
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 23420 50 0 1 {name=l313 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 23380 0 0 0 {name=l314 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 23420 -50 0 1 {name=l315 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 23520 0 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 23700 0 0 0 {name=MPFQ1
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 23720 50 0 1 {name=l317 sig_type=std_logic lab=QQ}
C {devices/lab_pin.sym} 23680 0 0 0 {name=l318 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 23720 -50 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 23820 0 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 24000 0 0 0 {name=MPFQ2
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 24020 50 0 1 {name=l321 sig_type=std_logic lab=QQ}
C {devices/lab_pin.sym} 23980 0 0 0 {name=l322 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 24020 -50 0 1 {name=l323 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 24120 0 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 24300 0 0 0 {name=MNFQ1
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 24320 -50 0 1 {name=l325 sig_type=std_logic lab=FQ_n1}
C {devices/lab_pin.sym} 24280 0 0 0 {name=l326 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 24320 50 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 24420 0 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 24600 0 0 0 {name=MNFQ2
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 24620 -50 0 1 {name=l329 sig_type=std_logic lab=QQ}
C {devices/lab_pin.sym} 24580 0 0 0 {name=l330 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 24620 50 0 1 {name=l331 sig_type=std_logic lab=FQ_n1}
C {devices/lab_pin.sym} 24720 0 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 24900 0 0 0 {name=MNFB1
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 24920 -50 0 1 {name=l333 sig_type=std_logic lab=FB_n1}
C {devices/lab_pin.sym} 24880 0 0 0 {name=l334 sig_type=std_logic lab=QQ}
C {devices/lab_pin.sym} 24920 50 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 25020 0 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 25200 0 0 0 {name=MNFB2
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 25220 -50 0 1 {name=l337 sig_type=std_logic lab=FB_n2}
C {devices/lab_pin.sym} 25180 0 0 0 {name=l338 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 25220 50 0 1 {name=l339 sig_type=std_logic lab=FB_n1}
C {devices/lab_pin.sym} 25320 0 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 25500 0 0 0 {name=MNFB3
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 25520 -50 0 1 {name=l341 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 25480 0 0 0 {name=l342 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 25520 50 0 1 {name=l343 sig_type=std_logic lab=FB_n2}
C {devices/lab_pin.sym} 25620 0 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 25800 0 0 0 {name=MPFB1
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 25820 50 0 1 {name=l345 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 25780 0 0 0 {name=l346 sig_type=std_logic lab=QQ}
C {devices/lab_pin.sym} 25820 -50 0 1 {name=l347 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 25920 0 0 1 {name=l348 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 26100 0 0 0 {name=MPFB2
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 26120 50 0 1 {name=l349 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 26080 0 0 0 {name=l350 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 26120 -50 0 1 {name=l351 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 26220 0 0 1 {name=l352 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 26400 0 0 0 {name=MPFB3
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 26420 50 0 1 {name=l353 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 26380 0 0 0 {name=l354 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 26420 -50 0 1 {name=l355 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 26520 0 0 1 {name=l356 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 26700 0 0 0 {name=MPOI
model=pfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 26720 50 0 1 {name=l357 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 26680 0 0 0 {name=l358 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 26720 -50 0 1 {name=l359 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 26820 0 0 1 {name=l360 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 27000 0 0 0 {name=MNOI
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 27020 -50 0 1 {name=l361 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 26980 0 0 0 {name=l362 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 27020 50 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 27120 0 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MND
model=nfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l365 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l366 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l368 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MPD
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l369 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l370 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l371 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l372 sig_type=std_logic lab=VDD}
