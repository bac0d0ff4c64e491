v {xschem version=3.4.7 file_version=1.2
* written by thrsize emit from the cell dict of comparator
}
G {}
K {}
V {}
S {}
E {}
T {nlogic} -150 -10 0 0 0.3 0.3 {}
T {plogic} -150 -210 0 0 0.3 0.3 {}
T {nstage} -150 -410 0 0 0.3 0.3 {}
T {pair} -150 -610 0 0 0.3 0.3 {}
T {tail} -150 -810 0 0 0.3 0.3 {}
N 20 -50 20 -30 {lab=CB}
N 20 30 20 50 {lab=VSS}
N 20 0 120 0 {lab=VSS}
N 320 -50 320 -30 {lab=CMP}
N 320 30 320 50 {lab=VSS}
N 320 0 420 0 {lab=VSS}
N 620 -50 620 -30 {lab=N1}
N 620 30 620 50 {lab=VSS}
N 620 0 720 0 {lab=VSS}
N 920 -50 920 -30 {lab=N1}
N 920 30 920 50 {lab=VSS}
N 920 0 1020 0 {lab=VSS}
N 1220 -50 1220 -30 {lab=Q}
N 1220 30 1220 50 {lab=VSS}
N 1220 0 1320 0 {lab=VSS}
N 1520 -50 1520 -30 {lab=Q}
N 1520 30 1520 50 {lab=VSS}
N 1520 0 1620 0 {lab=VSS}
N 1820 -50 1820 -30 {lab=Q}
N 1820 30 1820 50 {lab=VSS}
N 1820 0 1920 0 {lab=VSS}
N 2120 -50 2120 -30 {lab=D1}
N 2120 30 2120 50 {lab=VSS}
N 2120 0 2220 0 {lab=VSS}
N 2420 -50 2420 -30 {lab=D2}
N 2420 30 2420 50 {lab=VSS}
N 2420 0 2520 0 {lab=VSS}
N 2720 -50 2720 -30 {lab=D3}
N 2720 30 2720 50 {lab=VSS}
N 2720 0 2820 0 {lab=VSS}
N 3020 -50 3020 -30 {lab=D}
N 3020 30 3020 50 {lab=VSS}
N 3020 0 3120 0 {lab=VSS}
N 3320 -50 3320 -30 {lab=RSTB}
N 3320 30 3320 50 {lab=VSS}
N 3320 0 3420 0 {lab=VSS}
N 3620 -50 3620 -30 {lab=RST}
N 3620 30 3620 50 {lab=VSS}
N 3620 0 3720 0 {lab=VSS}
N 3920 -50 3920 -30 {lab=F1_n1}
N 3920 30 3920 50 {lab=VSS}
N 3920 0 4020 0 {lab=VSS}
N 4220 -50 4220 -30 {lab=F1}
N 4220 30 4220 50 {lab=F1_n1}
N 4220 0 4320 0 {lab=VSS}
N 4520 -50 4520 -30 {lab=F2_n1}
N 4520 30 4520 50 {lab=VSS}
N 4520 0 4620 0 {lab=VSS}
N 4820 -50 4820 -30 {lab=F2_n2}
N 4820 30 4820 50 {lab=F2_n1}
N 4820 0 4920 0 {lab=VSS}
N 5120 -50 5120 -30 {lab=F2}
N 5120 30 5120 50 {lab=F2_n2}
N 5120 0 5220 0 {lab=VSS}
N 5420 -50 5420 -30 {lab=F3_n1}
N 5420 30 5420 50 {lab=VSS}
N 5420 0 5520 0 {lab=VSS}
N 5720 -50 5720 -30 {lab=F3_n2}
N 5720 30 5720 50 {lab=F3_n1}
N 5720 0 5820 0 {lab=VSS}
N 6020 -50 6020 -30 {lab=F3}
N 6020 30 6020 50 {lab=F3_n2}
N 6020 0 6120 0 {lab=VSS}
N 6320 -50 6320 -30 {lab=F4_n1}
N 6320 30 6320 50 {lab=VSS}
N 6320 0 6420 0 {lab=VSS}
N 6620 -50 6620 -30 {lab=F4_n2}
N 6620 30 6620 50 {lab=F4_n1}
N 6620 0 6720 0 {lab=VSS}
N 6920 -50 6920 -30 {lab=F4}
N 6920 30 6920 50 {lab=F4_n2}
N 6920 0 7020 0 {lab=VSS}
N 7220 -50 7220 -30 {lab=FQ_n1}
N 7220 30 7220 50 {lab=VSS}
N 7220 0 7320 0 {lab=VSS}
N 7520 -50 7520 -30 {lab=QQ}
N 7520 30 7520 50 {lab=FQ_n1}
N 7520 0 7620 0 {lab=VSS}
N 7820 -50 7820 -30 {lab=FB_n1}
N 7820 30 7820 50 {lab=VSS}
N 7820 0 7920 0 {lab=VSS}
N 8120 -50 8120 -30 {lab=FB_n2}
N 8120 30 8120 50 {lab=FB_n1}
N 8120 0 8220 0 {lab=VSS}
N 8420 -50 8420 -30 {lab=QB}
N 8420 30 8420 50 {lab=FB_n2}
N 8420 0 8520 0 {lab=VSS}
N 8720 -50 8720 -30 {lab=OSC}
N 8720 30 8720 50 {lab=VSS}
N 8720 0 8820 0 {lab=VSS}
N 9020 -50 9020 -30 {lab=A}
N 9020 30 9020 50 {lab=VSS}
N 9020 0 9120 0 {lab=VSS}
N 9320 -50 9320 -30 {lab=C}
N 9320 30 9320 50 {lab=VSS}
N 9320 0 9420 0 {lab=VSS}
N 9620 -50 9620 -30 {lab=PD}
N 9620 30 9620 50 {lab=VSS}
N 9620 0 9720 0 {lab=VSS}
N 20 -170 20 -150 {lab=CB}
N 20 -250 20 -230 {lab=VDD}
N 20 -200 120 -200 {lab=VDD}
N 320 -170 320 -150 {lab=CMP}
N 320 -250 320 -230 {lab=VDD}
N 320 -200 420 -200 {lab=VDD}
N 620 -170 620 -150 {lab=N1_p1}
N 620 -250 620 -230 {lab=VDD}
N 620 -200 720 -200 {lab=VDD}
N 920 -170 920 -150 {lab=N1}
N 920 -250 920 -230 {lab=N1_p1}
N 920 -200 1020 -200 {lab=VDD}
N 1220 -170 1220 -150 {lab=NQ_p1}
N 1220 -250 1220 -230 {lab=VDD}
N 1220 -200 1320 -200 {lab=VDD}
N 1520 -170 1520 -150 {lab=NQ_p2}
N 1520 -250 1520 -230 {lab=NQ_p1}
N 1520 -200 1620 -200 {lab=VDD}
N 1820 -170 1820 -150 {lab=Q}
N 1820 -250 1820 -230 {lab=NQ_p2}
N 1820 -200 1920 -200 {lab=VDD}
N 2120 -170 2120 -150 {lab=D1}
N 2120 -250 2120 -230 {lab=VDD}
N 2120 -200 2220 -200 {lab=VDD}
N 2420 -170 2420 -150 {lab=D2}
N 2420 -250 2420 -230 {lab=VDD}
N 2420 -200 2520 -200 {lab=VDD}
N 2720 -170 2720 -150 {lab=D3}
N 2720 -250 2720 -230 {lab=VDD}
N 2720 -200 2820 -200 {lab=VDD}
N 3020 -170 3020 -150 {lab=D}
N 3020 -250 3020 -230 {lab=VDD}
N 3020 -200 3120 -200 {lab=VDD}
N 3320 -170 3320 -150 {lab=RSTB}
N 3320 -250 3320 -230 {lab=VDD}
N 3320 -200 3420 -200 {lab=VDD}
N 3620 -170 3620 -150 {lab=RST}
N 3620 -250 3620 -230 {lab=VDD}
N 3620 -200 3720 -200 {lab=VDD}
N 3920 -170 3920 -150 {lab=F1}
N 3920 -250 3920 -230 {lab=VDD}
N 3920 -200 4020 -200 {lab=VDD}
N 4220 -170 4220 -150 {lab=F1}
N 4220 -250 4220 -230 {lab=VDD}
N 4220 -200 4320 -200 {lab=VDD}
N 4520 -170 4520 -150 {lab=F2}
N 4520 -250 4520 -230 {lab=VDD}
N 4520 -200 4620 -200 {lab=VDD}
N 4820 -170 4820 -150 {lab=F2}
N 4820 -250 4820 -230 {lab=VDD}
N 4820 -200 4920 -200 {lab=VDD}
N 5120 -170 5120 -150 {lab=F2}
N 5120 -250 5120 -230 {lab=VDD}
N 5120 -200 5220 -200 {lab=VDD}
N 5420 -170 5420 -150 {lab=F3}
N 5420 -250 5420 -230 {lab=VDD}
N 5420 -200 5520 -200 {lab=VDD}
N 5720 -170 5720 -150 {lab=F3}
N 5720 -250 5720 -230 {lab=VDD}
N 5720 -200 5820 -200 {lab=VDD}
N 6020 -170 6020 -150 {lab=F3}
N 6020 -250 6020 -230 {lab=VDD}
N 6020 -200 6120 -200 {lab=VDD}
N 6320 -170 6320 -150 {lab=F4}
N 6320 -250 6320 -230 {lab=VDD}
N 6320 -200 6420 -200 {lab=VDD}
N 6620 -170 6620 -150 {lab=F4}
N 6620 -250 6620 -230 {lab=VDD}
N 6620 -200 6720 -200 {lab=VDD}
N 6920 -170 6920 -150 {lab=F4}
N 6920 -250 6920 -230 {lab=VDD}
N 6920 -200 7020 -200 {lab=VDD}
N 7220 -170 7220 -150 {lab=QQ}
N 7220 -250 7220 -230 {lab=VDD}
N 7220 -200 7320 -200 {lab=VDD}
N 7520 -170 7520 -150 {lab=QQ}
N 7520 -250 7520 -230 {lab=VDD}
N 7520 -200 7620 -200 {lab=VDD}
N 7820 -170 7820 -150 {lab=QB}
N 7820 -250 7820 -230 {lab=VDD}
N 7820 -200 7920 -200 {lab=VDD}
N 8120 -170 8120 -150 {lab=QB}
N 8120 -250 8120 -230 {lab=VDD}
N 8120 -200 8220 -200 {lab=VDD}
N 8420 -170 8420 -150 {lab=QB}
N 8420 -250 8420 -230 {lab=VDD}
N 8420 -200 8520 -200 {lab=VDD}
N 8720 -170 8720 -150 {lab=OSC}
N 8720 -250 8720 -230 {lab=VDD}
N 8720 -200 8820 -200 {lab=VDD}
N 9020 -170 9020 -150 {lab=PD}
N 9020 -250 9020 -230 {lab=VDD}
N 9020 -200 9120 -200 {lab=VDD}
N 20 -450 20 -430 {lab=B}
N 20 -370 20 -350 {lab=VSS}
N 20 -400 120 -400 {lab=VSS}
N 320 -450 320 -430 {lab=A}
N 320 -370 320 -350 {lab=VSS}
N 320 -400 420 -400 {lab=VSS}
N 620 -450 620 -430 {lab=C}
N 620 -370 620 -350 {lab=VSS}
N 620 -400 720 -400 {lab=VSS}
N 920 -450 920 -430 {lab=C}
N 920 -370 920 -350 {lab=VSS}
N 920 -400 1020 -400 {lab=VSS}
N 1220 -450 1220 -430 {lab=VSS}
N 1220 -370 1220 -350 {lab=VSS}
N 1220 -400 1320 -400 {lab=VSS}
N 1520 -450 1520 -430 {lab=VSS}
N 1520 -370 1520 -350 {lab=VSS}
N 1520 -400 1620 -400 {lab=VSS}
N 20 -570 20 -550 {lab=T}
N 20 -650 20 -630 {lab=T}
N 20 -600 120 -600 {lab=T}
N 320 -570 320 -550 {lab=A}
N 320 -650 320 -630 {lab=T}
N 320 -600 420 -600 {lab=T}
N 620 -570 620 -550 {lab=B}
N 620 -650 620 -630 {lab=T}
N 620 -600 720 -600 {lab=T}
N 920 -570 920 -550 {lab=B}
N 920 -650 920 -630 {lab=T}
N 920 -600 1020 -600 {lab=T}
N 1220 -570 1220 -550 {lab=A}
N 1220 -650 1220 -630 {lab=T}
N 1220 -600 1320 -600 {lab=T}
N 1520 -570 1520 -550 {lab=T}
N 1520 -650 1520 -630 {lab=T}
N 1520 -600 1620 -600 {lab=T}
N 20 -770 20 -750 {lab=VDD}
N 20 -850 20 -830 {lab=VDD}
N 20 -800 120 -800 {lab=VDD}
N 320 -770 320 -750 {lab=T}
N 320 -850 320 -830 {lab=VDD}
N 320 -800 420 -800 {lab=VDD}
N 620 -770 620 -750 {lab=T}
N 620 -850 620 -830 {lab=VDD}
N 620 -800 720 -800 {lab=VDD}
N 920 -770 920 -750 {lab=T}
N 920 -850 920 -830 {lab=VDD}
N 920 -800 1020 -800 {lab=VDD}
N 1220 -770 1220 -750 {lab=T}
N 1220 -850 1220 -830 {lab=VDD}
N 1220 -800 1320 -800 {lab=VDD}
N 1520 -770 1520 -750 {lab=T}
N 1520 -850 1520 -830 {lab=VDD}
N 1520 -800 1620 -800 {lab=VDD}
N 1820 -770 1820 -750 {lab=T}
N 1820 -850 1820 -830 {lab=VDD}
N 1820 -800 1920 -800 {lab=VDD}
N 2120 -770 2120 -750 {lab=T}
N 2120 -850 2120 -830 {lab=VDD}
N 2120 -800 2220 -800 {lab=VDD}
N 2420 -770 2420 -750 {lab=T}
N 2420 -850 2420 -830 {lab=VDD}
N 2420 -800 2520 -800 {lab=VDD}
N 2720 -770 2720 -750 {lab=VDD}
N 2720 -850 2720 -830 {lab=VDD}
N 2720 -800 2820 -800 {lab=VDD}
N 3020 -770 3020 -750 {lab=VDD}
N 3020 -850 3020 -830 {lab=VDD}
N 3020 -800 3120 -800 {lab=VDD}
N 3320 -770 3320 -750 {lab=C}
N 3320 -850 3320 -830 {lab=VDD}
N 3320 -800 3420 -800 {lab=VDD}
N 3620 -770 3620 -750 {lab=C}
N 3620 -850 3620 -830 {lab=VDD}
N 3620 -800 3720 -800 {lab=VDD}
N 3920 -770 3920 -750 {lab=C}
N 3920 -850 3920 -830 {lab=VDD}
N 3920 -800 4020 -800 {lab=VDD}
N 4220 -770 4220 -750 {lab=C}
N 4220 -850 4220 -830 {lab=VDD}
N 4220 -800 4320 -800 {lab=VDD}
N 4520 -770 4520 -750 {lab=C}
N 4520 -850 4520 -830 {lab=VDD}
N 4520 -800 4620 -800 {lab=VDD}
N 4820 -770 4820 -750 {lab=C}
N 4820 -850 4820 -830 {lab=VDD}
N 4820 -800 4920 -800 {lab=VDD}
N 5120 -770 5120 -750 {lab=C}
N 5120 -850 5120 -830 {lab=VDD}
N 5120 -800 5220 -800 {lab=VDD}
N 5420 -770 5420 -750 {lab=C}
N 5420 -850 5420 -830 {lab=VDD}
N 5420 -800 5520 -800 {lab=VDD}
N 5720 -770 5720 -750 {lab=VDD}
N 5720 -850 5720 -830 {lab=VDD}
N 5720 -800 5820 -800 {lab=VDD}
C {devices/iopin.sym} -300 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -800 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -760 0 0 {name=p3 lab=PWRUP}
C {devices/iopin.sym} -300 -720 0 0 {name=p4 lab=PG}
C {devices/iopin.sym} -300 -680 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} -300 -640 0 0 {name=p6 lab=RAMP}
C {devices/iopin.sym} -300 -600 0 0 {name=p7 lab=RST}
C {devices/iopin.sym} -300 -560 0 0 {name=p8 lab=OSC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNCB
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MNCM
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l5 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 320 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MNN11
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 620 50 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MNN12
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l13 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 920 50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MNNQ1
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l17 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MNNQ2
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l21 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MNNQ3
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l25 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=MNDL1
model=nfet_g5v0d10v5
W=1.0
L=2.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l29 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MNDL2
model=nfet_g5v0d10v5
W=1.0
L=2.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l33 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 0 0 0 {name=MNDL3
model=nfet_g5v0d10v5
W=1.0
L=2.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l37 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l38 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2720 50 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 0 0 0 {name=MNDL4
model=nfet_g5v0d10v5
W=1.0
L=2.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l41 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l42 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3020 50 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 0 0 0 {name=MNRB
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l45 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l46 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3320 50 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=MNRD
model=nfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -50 0 1 {name=l49 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l50 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 3620 50 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 0 0 0 {name=MNF11
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -50 0 1 {name=l53 sig_type=std_logic lab=F1_n1}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l54 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 3920 50 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 0 0 0 {name=MNF12
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -50 0 1 {name=l57 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l58 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 4220 50 0 1 {name=l59 sig_type=std_logic lab=F1_n1}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 0 0 0 {name=MNF21
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -50 0 1 {name=l61 sig_type=std_logic lab=F2_n1}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l62 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 4520 50 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 0 0 0 {name=MNF22
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -50 0 1 {name=l65 sig_type=std_logic lab=F2_n2}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l66 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 4820 50 0 1 {name=l67 sig_type=std_logic lab=F2_n1}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5100 0 0 0 {name=MNF23
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 -50 0 1 {name=l69 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l70 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 5120 50 0 1 {name=l71 sig_type=std_logic lab=F2_n2}
C {devices/lab_pin.sym} 5220 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 0 0 0 {name=MNF31
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 -50 0 1 {name=l73 sig_type=std_logic lab=F3_n1}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l74 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 5420 50 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5520 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 0 0 0 {name=MNF32
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -50 0 1 {name=l77 sig_type=std_logic lab=F3_n2}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l78 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 5720 50 0 1 {name=l79 sig_type=std_logic lab=F3_n1}
C {devices/lab_pin.sym} 5820 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6000 0 0 0 {name=MNF33
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -50 0 1 {name=l81 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l82 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 6020 50 0 1 {name=l83 sig_type=std_logic lab=F3_n2}
C {devices/lab_pin.sym} 6120 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 0 0 0 {name=MNF41
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6320 -50 0 1 {name=l85 sig_type=std_logic lab=F4_n1}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l86 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 6320 50 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6420 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6600 0 0 0 {name=MNF42
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 -50 0 1 {name=l89 sig_type=std_logic lab=F4_n2}
C {devices/lab_pin.sym} 6580 0 0 0 {name=l90 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 6620 50 0 1 {name=l91 sig_type=std_logic lab=F4_n1}
C {devices/lab_pin.sym} 6720 0 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6900 0 0 0 {name=MNF43
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6920 -50 0 1 {name=l93 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 6880 0 0 0 {name=l94 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 6920 50 0 1 {name=l95 sig_type=std_logic lab=F4_n2}
C {devices/lab_pin.sym} 7020 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7200 0 0 0 {name=MNFQ1
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 7220 -50 0 1 {name=l97 sig_type=std_logic lab=FQ_n1}
C {devices/lab_pin.sym} 7180 0 0 0 {name=l98 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 7220 50 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7320 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7500 0 0 0 {name=MNFQ2
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 7520 -50 0 1 {name=l101 sig_type=std_logic lab=QQ}
C {devices/lab_pin.sym} 7480 0 0 0 {name=l102 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 7520 50 0 1 {name=l103 sig_type=std_logic lab=FQ_n1}
C {devices/lab_pin.sym} 7620 0 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7800 0 0 0 {name=MNFB1
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 7820 -50 0 1 {name=l105 sig_type=std_logic lab=FB_n1}
C {devices/lab_pin.sym} 7780 0 0 0 {name=l106 sig_type=std_logic lab=QQ}
C {devices/lab_pin.sym} 7820 50 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7920 0 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8100 0 0 0 {name=MNFB2
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 8120 -50 0 1 {name=l109 sig_type=std_logic lab=FB_n2}
C {devices/lab_pin.sym} 8080 0 0 0 {name=l110 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 8120 50 0 1 {name=l111 sig_type=std_logic lab=FB_n1}
C {devices/lab_pin.sym} 8220 0 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8400 0 0 0 {name=MNFB3
model=nfet_g5v0d10v5
W=1.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 8420 -50 0 1 {name=l113 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 8380 0 0 0 {name=l114 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 8420 50 0 1 {name=l115 sig_type=std_logic lab=FB_n2}
C {devices/lab_pin.sym} 8520 0 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8700 0 0 0 {name=MNOI
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 8720 -50 0 1 {name=l117 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 8680 0 0 0 {name=l118 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 8720 50 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8820 0 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9000 0 0 0 {name=MCA
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 9020 -50 0 1 {name=l121 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 8980 0 0 0 {name=l122 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 9020 50 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9120 0 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9300 0 0 0 {name=MCC
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 9320 -50 0 1 {name=l125 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 9280 0 0 0 {name=l126 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 9320 50 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9420 0 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9600 0 0 0 {name=MND
model=nfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 9620 -50 0 1 {name=l129 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 9580 0 0 0 {name=l130 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 9620 50 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9720 0 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPCB
model=pfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l133 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l134 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MPCM
model=pfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l137 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l138 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MPN11
model=pfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l141 sig_type=std_logic lab=N1_p1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l142 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=MPN12
model=pfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l145 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l146 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l147 sig_type=std_logic lab=N1_p1}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MPNQ1
model=pfet_g5v0d10v5
W=3.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l149 sig_type=std_logic lab=NQ_p1}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l150 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MPNQ2
model=pfet_g5v0d10v5
W=3.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l153 sig_type=std_logic lab=NQ_p2}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l154 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l155 sig_type=std_logic lab=NQ_p1}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MPNQ3
model=pfet_g5v0d10v5
W=3.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l157 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l158 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l159 sig_type=std_logic lab=NQ_p2}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -200 0 0 {name=MPDL1
model=pfet_g5v0d10v5
W=2.0
L=2.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l161 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l162 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -200 0 0 {name=MPDL2
model=pfet_g5v0d10v5
W=2.0
L=2.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l165 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l166 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -200 0 0 {name=MPDL3
model=pfet_g5v0d10v5
W=2.0
L=2.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l169 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l170 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -200 0 0 {name=MPDL4
model=pfet_g5v0d10v5
W=2.0
L=2.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l173 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l174 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3020 -250 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -200 0 0 {name=MPRB
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -150 0 1 {name=l177 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l178 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3320 -250 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -200 0 0 {name=MPRD
model=pfet_g5v0d10v5
W=4.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l181 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l182 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 3620 -250 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 -200 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -200 0 0 {name=MPF11
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -150 0 1 {name=l185 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l186 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 3920 -250 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -200 0 0 {name=MPF12
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -150 0 1 {name=l189 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 4180 -200 0 0 {name=l190 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 4220 -250 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4320 -200 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -200 0 0 {name=MPF21
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -150 0 1 {name=l193 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 4480 -200 0 0 {name=l194 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 4520 -250 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4620 -200 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -200 0 0 {name=MPF22
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -150 0 1 {name=l197 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 4780 -200 0 0 {name=l198 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 4820 -250 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4920 -200 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5100 -200 0 0 {name=MPF23
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 -150 0 1 {name=l201 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 5080 -200 0 0 {name=l202 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 5120 -250 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5220 -200 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -200 0 0 {name=MPF31
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 -150 0 1 {name=l205 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 5380 -200 0 0 {name=l206 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 5420 -250 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5520 -200 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5700 -200 0 0 {name=MPF32
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -150 0 1 {name=l209 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 5680 -200 0 0 {name=l210 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 5720 -250 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5820 -200 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6000 -200 0 0 {name=MPF33
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6020 -150 0 1 {name=l213 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 5980 -200 0 0 {name=l214 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 6020 -250 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6120 -200 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6300 -200 0 0 {name=MPF41
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6320 -150 0 1 {name=l217 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 6280 -200 0 0 {name=l218 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 6320 -250 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6420 -200 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6600 -200 0 0 {name=MPF42
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 -150 0 1 {name=l221 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 6580 -200 0 0 {name=l222 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 6620 -250 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6720 -200 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6900 -200 0 0 {name=MPF43
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6920 -150 0 1 {name=l225 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 6880 -200 0 0 {name=l226 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 6920 -250 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7020 -200 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 -200 0 0 {name=MPFQ1
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 7220 -150 0 1 {name=l229 sig_type=std_logic lab=QQ}
C {devices/lab_pin.sym} 7180 -200 0 0 {name=l230 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 7220 -250 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7320 -200 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7500 -200 0 0 {name=MPFQ2
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 7520 -150 0 1 {name=l233 sig_type=std_logic lab=QQ}
C {devices/lab_pin.sym} 7480 -200 0 0 {name=l234 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 7520 -250 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7620 -200 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7800 -200 0 0 {name=MPFB1
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 7820 -150 0 1 {name=l237 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 7780 -200 0 0 {name=l238 sig_type=std_logic lab=QQ}
C {devices/lab_pin.sym} 7820 -250 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 7920 -200 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8100 -200 0 0 {name=MPFB2
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 8120 -150 0 1 {name=l241 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 8080 -200 0 0 {name=l242 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 8120 -250 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8220 -200 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8400 -200 0 0 {name=MPFB3
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 8420 -150 0 1 {name=l245 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 8380 -200 0 0 {name=l246 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 8420 -250 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8520 -200 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8700 -200 0 0 {name=MPOI
model=pfet_g5v0d10v5
W=2.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 8720 -150 0 1 {name=l249 sig_type=std_logic lab=OSC}
C {devices/lab_pin.sym} 8680 -200 0 0 {name=l250 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 8720 -250 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8820 -200 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9000 -200 0 0 {name=MPD
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 9020 -150 0 1 {name=l253 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 8980 -200 0 0 {name=l254 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 9020 -250 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9120 -200 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=MLB
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l257 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l258 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=MLA
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l261 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l262 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=MN2A
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l265 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l266 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -400 0 0 {name=MN2B
model=nfet_g5v0d10v5
W=0.5
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l269 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l270 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -400 0 0 {name=MCF1
model=nfet_g5v0d10v5
W=10.0
L=10.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l274 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=MCF2
model=nfet_g5v0d10v5
W=10.0
L=10.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l278 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=MIX1
model=pfet_g5v0d10v5
W=5.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l281 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l282 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l283 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l284 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -600 0 0 {name=MI1A
model=pfet_g5v0d10v5
W=5.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l285 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l286 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l287 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l288 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -600 0 0 {name=MI2A
model=pfet_g5v0d10v5
W=5.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l289 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l290 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l291 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l292 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -600 0 0 {name=MI2B
model=pfet_g5v0d10v5
W=5.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l293 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l294 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l295 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l296 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -600 0 0 {name=MI1B
model=pfet_g5v0d10v5
W=5.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -550 0 1 {name=l297 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l298 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l299 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l300 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -600 0 0 {name=MIX2
model=pfet_g5v0d10v5
W=5.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l301 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l302 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l303 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l304 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -800 0 0 {name=MTX1
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l306 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -800 0 0 {name=MT1
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -750 0 1 {name=l309 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l310 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l311 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -800 0 0 {name=MT2
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l313 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l314 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 620 -850 0 1 {name=l315 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -800 0 0 {name=MT3
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l317 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l318 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -800 0 0 {name=MT4
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l321 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l322 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1220 -850 0 1 {name=l323 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -800 0 0 {name=MT5
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -750 0 1 {name=l325 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l326 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1520 -850 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -800 0 0 {name=MT6
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l329 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l330 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l331 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -800 0 1 {name=l332 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -800 0 0 {name=MT7
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -750 0 1 {name=l333 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l334 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2120 -850 0 1 {name=l335 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -800 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -800 0 0 {name=MT8
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -750 0 1 {name=l337 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l338 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2420 -850 0 1 {name=l339 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -800 0 1 {name=l340 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -800 0 0 {name=MTX2
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -750 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l342 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 -850 0 1 {name=l343 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -800 0 1 {name=l344 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -800 0 0 {name=MSX1
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -750 0 1 {name=l345 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l346 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -850 0 1 {name=l347 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3120 -800 0 1 {name=l348 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -800 0 0 {name=MS1
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -750 0 1 {name=l349 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 3280 -800 0 0 {name=l350 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3320 -850 0 1 {name=l351 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -800 0 1 {name=l352 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -800 0 0 {name=MS2
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -750 0 1 {name=l353 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l354 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3620 -850 0 1 {name=l355 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 -800 0 1 {name=l356 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -800 0 0 {name=MS3
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -750 0 1 {name=l357 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 3880 -800 0 0 {name=l358 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3920 -850 0 1 {name=l359 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 -800 0 1 {name=l360 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -800 0 0 {name=MS4
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -750 0 1 {name=l361 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 4180 -800 0 0 {name=l362 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 4220 -850 0 1 {name=l363 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4320 -800 0 1 {name=l364 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -800 0 0 {name=MS5
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -750 0 1 {name=l365 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 4480 -800 0 0 {name=l366 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 4520 -850 0 1 {name=l367 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4620 -800 0 1 {name=l368 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -800 0 0 {name=MS6
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -750 0 1 {name=l369 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 4780 -800 0 0 {name=l370 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 4820 -850 0 1 {name=l371 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4920 -800 0 1 {name=l372 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5100 -800 0 0 {name=MS7
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 -750 0 1 {name=l373 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 5080 -800 0 0 {name=l374 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 5120 -850 0 1 {name=l375 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5220 -800 0 1 {name=l376 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 -800 0 0 {name=MS8
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 -750 0 1 {name=l377 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 5380 -800 0 0 {name=l378 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 5420 -850 0 1 {name=l379 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5520 -800 0 1 {name=l380 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5700 -800 0 0 {name=MSX2
model=pfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -750 0 1 {name=l381 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5680 -800 0 0 {name=l382 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5720 -850 0 1 {name=l383 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5820 -800 0 1 {name=l384 sig_type=std_logic lab=VDD}
