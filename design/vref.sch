v {xschem version=3.4.7 file_version=1.2
* written by thrsize emit from the cell dict of vref
}
G {}
K {}
V {}
S {}
E {}
T {pnp} -150 -10 0 0 0.3 0.3 {}
T {ra1} -150 -210 0 0 0.3 0.3 {}
T {ra2} -150 -410 0 0 0.3 0.3 {}
T {rb1} -150 -610 0 0 0.3 0.3 {}
T {rb2} -150 -810 0 0 0.3 0.3 {}
T {mirror} -150 -1010 0 0 0.3 0.3 {}
N 20 30 20 50 {lab=VSS}
N 20 -50 20 -30 {lab=QE}
N 0 -170 0 -150 {lab=VSS}
N 0 -250 0 -230 {lab=VSS}
N 300 -170 300 -150 {lab=RA1_n1}
N 300 -250 300 -230 {lab=VREF}
N 600 -170 600 -150 {lab=RA1_n2}
N 600 -250 600 -230 {lab=RA1_n1}
N 900 -170 900 -150 {lab=RA1_n3}
N 900 -250 900 -230 {lab=RA1_n2}
N 1200 -170 1200 -150 {lab=RA1_n4}
N 1200 -250 1200 -230 {lab=RA1_n3}
N 1500 -170 1500 -150 {lab=RA1_n5}
N 1500 -250 1500 -230 {lab=RA1_n4}
N 1800 -170 1800 -150 {lab=RA1_n6}
N 1800 -250 1800 -230 {lab=RA1_n5}
N 2100 -170 2100 -150 {lab=RA1_n7}
N 2100 -250 2100 -230 {lab=RA1_n6}
N 2400 -170 2400 -150 {lab=RA1_n8}
N 2400 -250 2400 -230 {lab=RA1_n7}
N 2700 -170 2700 -150 {lab=RA1_n9}
N 2700 -250 2700 -230 {lab=RA1_n8}
N 3000 -170 3000 -150 {lab=RA1_n10}
N 3000 -250 3000 -230 {lab=RA1_n9}
N 3300 -170 3300 -150 {lab=RA1_n11}
N 3300 -250 3300 -230 {lab=RA1_n10}
N 3600 -170 3600 -150 {lab=RA1_n12}
N 3600 -250 3600 -230 {lab=RA1_n11}
N 3900 -170 3900 -150 {lab=RA1_n13}
N 3900 -250 3900 -230 {lab=RA1_n12}
N 4200 -170 4200 -150 {lab=RA1_n14}
N 4200 -250 4200 -230 {lab=RA1_n13}
N 4500 -170 4500 -150 {lab=RA1_n15}
N 4500 -250 4500 -230 {lab=RA1_n14}
N 4800 -170 4800 -150 {lab=RA1_n16}
N 4800 -250 4800 -230 {lab=RA1_n15}
N 5100 -170 5100 -150 {lab=RA1_n17}
N 5100 -250 5100 -230 {lab=RA1_n16}
N 5400 -170 5400 -150 {lab=RA1_n18}
N 5400 -250 5400 -230 {lab=RA1_n17}
N 5700 -170 5700 -150 {lab=RA1_n19}
N 5700 -250 5700 -230 {lab=RA1_n18}
N 6000 -170 6000 -150 {lab=RA_j1}
N 6000 -250 6000 -230 {lab=RA1_n19}
N 6300 -170 6300 -150 {lab=VSS}
N 6300 -250 6300 -230 {lab=VSS}
N 0 -370 0 -350 {lab=VSS}
N 0 -450 0 -430 {lab=VSS}
N 300 -370 300 -350 {lab=RA2_n1}
N 300 -450 300 -430 {lab=RA_j1}
N 600 -370 600 -350 {lab=RA2_n2}
N 600 -450 600 -430 {lab=RA2_n1}
N 900 -370 900 -350 {lab=RA2_n3}
N 900 -450 900 -430 {lab=RA2_n2}
N 1200 -370 1200 -350 {lab=RA2_n4}
N 1200 -450 1200 -430 {lab=RA2_n3}
N 1500 -370 1500 -350 {lab=RA2_n5}
N 1500 -450 1500 -430 {lab=RA2_n4}
N 1800 -370 1800 -350 {lab=RA2_n6}
N 1800 -450 1800 -430 {lab=RA2_n5}
N 2100 -370 2100 -350 {lab=RA2_n7}
N 2100 -450 2100 -430 {lab=RA2_n6}
N 2400 -370 2400 -350 {lab=RA2_n8}
N 2400 -450 2400 -430 {lab=RA2_n7}
N 2700 -370 2700 -350 {lab=RA2_n9}
N 2700 -450 2700 -430 {lab=RA2_n8}
N 3000 -370 3000 -350 {lab=RA2_n10}
N 3000 -450 3000 -430 {lab=RA2_n9}
N 3300 -370 3300 -350 {lab=RA2_n11}
N 3300 -450 3300 -430 {lab=RA2_n10}
N 3600 -370 3600 -350 {lab=RA2_n12}
N 3600 -450 3600 -430 {lab=RA2_n11}
N 3900 -370 3900 -350 {lab=RA2_n13}
N 3900 -450 3900 -430 {lab=RA2_n12}
N 4200 -370 4200 -350 {lab=RA2_n14}
N 4200 -450 4200 -430 {lab=RA2_n13}
N 4500 -370 4500 -350 {lab=RA2_n15}
N 4500 -450 4500 -430 {lab=RA2_n14}
N 4800 -370 4800 -350 {lab=RA2_n16}
N 4800 -450 4800 -430 {lab=RA2_n15}
N 5100 -370 5100 -350 {lab=RA2_n17}
N 5100 -450 5100 -430 {lab=RA2_n16}
N 5400 -370 5400 -350 {lab=RA2_n18}
N 5400 -450 5400 -430 {lab=RA2_n17}
N 5700 -370 5700 -350 {lab=RA2_n19}
N 5700 -450 5700 -430 {lab=RA2_n18}
N 6000 -370 6000 -350 {lab=QE}
N 6000 -450 6000 -430 {lab=RA2_n19}
N 6300 -370 6300 -350 {lab=VSS}
N 6300 -450 6300 -430 {lab=VSS}
N 0 -570 0 -550 {lab=VSS}
N 0 -650 0 -630 {lab=VSS}
N 300 -570 300 -550 {lab=RB1_n1}
N 300 -650 300 -630 {lab=VREF}
N 600 -570 600 -550 {lab=RB1_n2}
N 600 -650 600 -630 {lab=RB1_n1}
N 900 -570 900 -550 {lab=RB1_n3}
N 900 -650 900 -630 {lab=RB1_n2}
N 1200 -570 1200 -550 {lab=RB1_n4}
N 1200 -650 1200 -630 {lab=RB1_n3}
N 1500 -570 1500 -550 {lab=RB1_n5}
N 1500 -650 1500 -630 {lab=RB1_n4}
N 1800 -570 1800 -550 {lab=RB1_n6}
N 1800 -650 1800 -630 {lab=RB1_n5}
N 2100 -570 2100 -550 {lab=RB1_n7}
N 2100 -650 2100 -630 {lab=RB1_n6}
N 2400 -570 2400 -550 {lab=RB1_n8}
N 2400 -650 2400 -630 {lab=RB1_n7}
N 2700 -570 2700 -550 {lab=RB1_n9}
N 2700 -650 2700 -630 {lab=RB1_n8}
N 3000 -570 3000 -550 {lab=RB1_n10}
N 3000 -650 3000 -630 {lab=RB1_n9}
N 3300 -570 3300 -550 {lab=RB1_n11}
N 3300 -650 3300 -630 {lab=RB1_n10}
N 3600 -570 3600 -550 {lab=RB1_n12}
N 3600 -650 3600 -630 {lab=RB1_n11}
N 3900 -570 3900 -550 {lab=RB1_n13}
N 3900 -650 3900 -630 {lab=RB1_n12}
N 4200 -570 4200 -550 {lab=RB1_n14}
N 4200 -650 4200 -630 {lab=RB1_n13}
N 4500 -570 4500 -550 {lab=RB1_n15}
N 4500 -650 4500 -630 {lab=RB1_n14}
N 4800 -570 4800 -550 {lab=RB1_n16}
N 4800 -650 4800 -630 {lab=RB1_n15}
N 5100 -570 5100 -550 {lab=RB1_n17}
N 5100 -650 5100 -630 {lab=RB1_n16}
N 5400 -570 5400 -550 {lab=RB1_n18}
N 5400 -650 5400 -630 {lab=RB1_n17}
N 5700 -570 5700 -550 {lab=RB_j1}
N 5700 -650 5700 -630 {lab=RB1_n18}
N 6000 -570 6000 -550 {lab=VSS}
N 6000 -650 6000 -630 {lab=VSS}
N 0 -770 0 -750 {lab=VSS}
N 0 -850 0 -830 {lab=VSS}
N 300 -770 300 -750 {lab=RB2_n1}
N 300 -850 300 -830 {lab=RB_j1}
N 600 -770 600 -750 {lab=RB2_n2}
N 600 -850 600 -830 {lab=RB2_n1}
N 900 -770 900 -750 {lab=RB2_n3}
N 900 -850 900 -830 {lab=RB2_n2}
N 1200 -770 1200 -750 {lab=RB2_n4}
N 1200 -850 1200 -830 {lab=RB2_n3}
N 1500 -770 1500 -750 {lab=RB2_n5}
N 1500 -850 1500 -830 {lab=RB2_n4}
N 1800 -770 1800 -750 {lab=RB2_n6}
N 1800 -850 1800 -830 {lab=RB2_n5}
N 2100 -770 2100 -750 {lab=RB2_n7}
N 2100 -850 2100 -830 {lab=RB2_n6}
N 2400 -770 2400 -750 {lab=RB2_n8}
N 2400 -850 2400 -830 {lab=RB2_n7}
N 2700 -770 2700 -750 {lab=RB2_n9}
N 2700 -850 2700 -830 {lab=RB2_n8}
N 3000 -770 3000 -750 {lab=RB2_n10}
N 3000 -850 3000 -830 {lab=RB2_n9}
N 3300 -770 3300 -750 {lab=RB2_n11}
N 3300 -850 3300 -830 {lab=RB2_n10}
N 3600 -770 3600 -750 {lab=RB2_n12}
N 3600 -850 3600 -830 {lab=RB2_n11}
N 3900 -770 3900 -750 {lab=RB2_n13}
N 3900 -850 3900 -830 {lab=RB2_n12}
N 4200 -770 4200 -750 {lab=RB2_n14}
N 4200 -850 4200 -830 {lab=RB2_n13}
N 4500 -770 4500 -750 {lab=RB2_n15}
N 4500 -850 4500 -830 {lab=RB2_n14}
N 4800 -770 4800 -750 {lab=RB2_n16}
N 4800 -850 4800 -830 {lab=RB2_n15}
N 5100 -770 5100 -750 {lab=RB2_n17}
N 5100 -850 5100 -830 {lab=RB2_n16}
N 5400 -770 5400 -750 {lab=RB2_n18}
N 5400 -850 5400 -830 {lab=RB2_n17}
N 5700 -770 5700 -750 {lab=VSS}
N 5700 -850 5700 -830 {lab=RB2_n18}
N 6000 -770 6000 -750 {lab=VSS}
N 6000 -850 6000 -830 {lab=VSS}
N 20 -970 20 -950 {lab=VDD}
N 20 -1050 20 -1030 {lab=VDD}
N 20 -1000 120 -1000 {lab=VDD}
N 320 -970 320 -950 {lab=VREF}
N 320 -1050 320 -1030 {lab=VDD}
N 320 -1000 420 -1000 {lab=VDD}
N 620 -970 620 -950 {lab=VREF}
N 620 -1050 620 -1030 {lab=VDD}
N 620 -1000 720 -1000 {lab=VDD}
N 920 -970 920 -950 {lab=VDD}
N 920 -1050 920 -1030 {lab=VDD}
N 920 -1000 1020 -1000 {lab=VDD}
C {devices/iopin.sym} -300 -1040 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -1000 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -960 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} -300 -920 0 0 {name=p4 lab=VREF}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q3
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=QE}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -200 0 0 {name=RA1_X1
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -200 0 0 {name=RA1_1
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l7 sig_type=std_logic lab=RA1_n1}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l8 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -200 0 0 {name=RA1_2
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -150 0 1 {name=l10 sig_type=std_logic lab=RA1_n2}
C {devices/lab_pin.sym} 600 -250 0 1 {name=l11 sig_type=std_logic lab=RA1_n1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -200 0 0 {name=RA1_3
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -150 0 1 {name=l13 sig_type=std_logic lab=RA1_n3}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l14 sig_type=std_logic lab=RA1_n2}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -200 0 0 {name=RA1_4
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -150 0 1 {name=l16 sig_type=std_logic lab=RA1_n4}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l17 sig_type=std_logic lab=RA1_n3}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -200 0 0 {name=RA1_5
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -150 0 1 {name=l19 sig_type=std_logic lab=RA1_n5}
C {devices/lab_pin.sym} 1500 -250 0 1 {name=l20 sig_type=std_logic lab=RA1_n4}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 -200 0 0 {name=RA1_6
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -150 0 1 {name=l22 sig_type=std_logic lab=RA1_n6}
C {devices/lab_pin.sym} 1800 -250 0 1 {name=l23 sig_type=std_logic lab=RA1_n5}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 -200 0 0 {name=RA1_7
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -150 0 1 {name=l25 sig_type=std_logic lab=RA1_n7}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l26 sig_type=std_logic lab=RA1_n6}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 -200 0 0 {name=RA1_8
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -150 0 1 {name=l28 sig_type=std_logic lab=RA1_n8}
C {devices/lab_pin.sym} 2400 -250 0 1 {name=l29 sig_type=std_logic lab=RA1_n7}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2700 -200 0 0 {name=RA1_9
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 -150 0 1 {name=l31 sig_type=std_logic lab=RA1_n9}
C {devices/lab_pin.sym} 2700 -250 0 1 {name=l32 sig_type=std_logic lab=RA1_n8}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3000 -200 0 0 {name=RA1_10
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -150 0 1 {name=l34 sig_type=std_logic lab=RA1_n10}
C {devices/lab_pin.sym} 3000 -250 0 1 {name=l35 sig_type=std_logic lab=RA1_n9}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3300 -200 0 0 {name=RA1_11
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 -150 0 1 {name=l37 sig_type=std_logic lab=RA1_n11}
C {devices/lab_pin.sym} 3300 -250 0 1 {name=l38 sig_type=std_logic lab=RA1_n10}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3600 -200 0 0 {name=RA1_12
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 -150 0 1 {name=l40 sig_type=std_logic lab=RA1_n12}
C {devices/lab_pin.sym} 3600 -250 0 1 {name=l41 sig_type=std_logic lab=RA1_n11}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3900 -200 0 0 {name=RA1_13
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3900 -150 0 1 {name=l43 sig_type=std_logic lab=RA1_n13}
C {devices/lab_pin.sym} 3900 -250 0 1 {name=l44 sig_type=std_logic lab=RA1_n12}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4200 -200 0 0 {name=RA1_14
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4200 -150 0 1 {name=l46 sig_type=std_logic lab=RA1_n14}
C {devices/lab_pin.sym} 4200 -250 0 1 {name=l47 sig_type=std_logic lab=RA1_n13}
C {devices/lab_pin.sym} 4180 -200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4500 -200 0 0 {name=RA1_15
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4500 -150 0 1 {name=l49 sig_type=std_logic lab=RA1_n15}
C {devices/lab_pin.sym} 4500 -250 0 1 {name=l50 sig_type=std_logic lab=RA1_n14}
C {devices/lab_pin.sym} 4480 -200 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4800 -200 0 0 {name=RA1_16
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4800 -150 0 1 {name=l52 sig_type=std_logic lab=RA1_n16}
C {devices/lab_pin.sym} 4800 -250 0 1 {name=l53 sig_type=std_logic lab=RA1_n15}
C {devices/lab_pin.sym} 4780 -200 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5100 -200 0 0 {name=RA1_17
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 -150 0 1 {name=l55 sig_type=std_logic lab=RA1_n17}
C {devices/lab_pin.sym} 5100 -250 0 1 {name=l56 sig_type=std_logic lab=RA1_n16}
C {devices/lab_pin.sym} 5080 -200 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5400 -200 0 0 {name=RA1_18
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5400 -150 0 1 {name=l58 sig_type=std_logic lab=RA1_n18}
C {devices/lab_pin.sym} 5400 -250 0 1 {name=l59 sig_type=std_logic lab=RA1_n17}
C {devices/lab_pin.sym} 5380 -200 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5700 -200 0 0 {name=RA1_19
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5700 -150 0 1 {name=l61 sig_type=std_logic lab=RA1_n19}
C {devices/lab_pin.sym} 5700 -250 0 1 {name=l62 sig_type=std_logic lab=RA1_n18}
C {devices/lab_pin.sym} 5680 -200 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6000 -200 0 0 {name=RA1_20
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6000 -150 0 1 {name=l64 sig_type=std_logic lab=RA_j1}
C {devices/lab_pin.sym} 6000 -250 0 1 {name=l65 sig_type=std_logic lab=RA1_n19}
C {devices/lab_pin.sym} 5980 -200 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6300 -200 0 0 {name=RA1_X2
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6300 -150 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6300 -250 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6280 -200 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -400 0 0 {name=RA2_X1
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -400 0 0 {name=RA2_1
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l73 sig_type=std_logic lab=RA2_n1}
C {devices/lab_pin.sym} 300 -450 0 1 {name=l74 sig_type=std_logic lab=RA_j1}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -400 0 0 {name=RA2_2
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l76 sig_type=std_logic lab=RA2_n2}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l77 sig_type=std_logic lab=RA2_n1}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -400 0 0 {name=RA2_3
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l79 sig_type=std_logic lab=RA2_n3}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l80 sig_type=std_logic lab=RA2_n2}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -400 0 0 {name=RA2_4
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -350 0 1 {name=l82 sig_type=std_logic lab=RA2_n4}
C {devices/lab_pin.sym} 1200 -450 0 1 {name=l83 sig_type=std_logic lab=RA2_n3}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -400 0 0 {name=RA2_5
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -350 0 1 {name=l85 sig_type=std_logic lab=RA2_n5}
C {devices/lab_pin.sym} 1500 -450 0 1 {name=l86 sig_type=std_logic lab=RA2_n4}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 -400 0 0 {name=RA2_6
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -350 0 1 {name=l88 sig_type=std_logic lab=RA2_n6}
C {devices/lab_pin.sym} 1800 -450 0 1 {name=l89 sig_type=std_logic lab=RA2_n5}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 -400 0 0 {name=RA2_7
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -350 0 1 {name=l91 sig_type=std_logic lab=RA2_n7}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l92 sig_type=std_logic lab=RA2_n6}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 -400 0 0 {name=RA2_8
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -350 0 1 {name=l94 sig_type=std_logic lab=RA2_n8}
C {devices/lab_pin.sym} 2400 -450 0 1 {name=l95 sig_type=std_logic lab=RA2_n7}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2700 -400 0 0 {name=RA2_9
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 -350 0 1 {name=l97 sig_type=std_logic lab=RA2_n9}
C {devices/lab_pin.sym} 2700 -450 0 1 {name=l98 sig_type=std_logic lab=RA2_n8}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3000 -400 0 0 {name=RA2_10
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -350 0 1 {name=l100 sig_type=std_logic lab=RA2_n10}
C {devices/lab_pin.sym} 3000 -450 0 1 {name=l101 sig_type=std_logic lab=RA2_n9}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3300 -400 0 0 {name=RA2_11
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 -350 0 1 {name=l103 sig_type=std_logic lab=RA2_n11}
C {devices/lab_pin.sym} 3300 -450 0 1 {name=l104 sig_type=std_logic lab=RA2_n10}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3600 -400 0 0 {name=RA2_12
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 -350 0 1 {name=l106 sig_type=std_logic lab=RA2_n12}
C {devices/lab_pin.sym} 3600 -450 0 1 {name=l107 sig_type=std_logic lab=RA2_n11}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3900 -400 0 0 {name=RA2_13
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3900 -350 0 1 {name=l109 sig_type=std_logic lab=RA2_n13}
C {devices/lab_pin.sym} 3900 -450 0 1 {name=l110 sig_type=std_logic lab=RA2_n12}
C {devices/lab_pin.sym} 3880 -400 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4200 -400 0 0 {name=RA2_14
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4200 -350 0 1 {name=l112 sig_type=std_logic lab=RA2_n14}
C {devices/lab_pin.sym} 4200 -450 0 1 {name=l113 sig_type=std_logic lab=RA2_n13}
C {devices/lab_pin.sym} 4180 -400 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4500 -400 0 0 {name=RA2_15
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4500 -350 0 1 {name=l115 sig_type=std_logic lab=RA2_n15}
C {devices/lab_pin.sym} 4500 -450 0 1 {name=l116 sig_type=std_logic lab=RA2_n14}
C {devices/lab_pin.sym} 4480 -400 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4800 -400 0 0 {name=RA2_16
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4800 -350 0 1 {name=l118 sig_type=std_logic lab=RA2_n16}
C {devices/lab_pin.sym} 4800 -450 0 1 {name=l119 sig_type=std_logic lab=RA2_n15}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5100 -400 0 0 {name=RA2_17
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 -350 0 1 {name=l121 sig_type=std_logic lab=RA2_n17}
C {devices/lab_pin.sym} 5100 -450 0 1 {name=l122 sig_type=std_logic lab=RA2_n16}
C {devices/lab_pin.sym} 5080 -400 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5400 -400 0 0 {name=RA2_18
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5400 -350 0 1 {name=l124 sig_type=std_logic lab=RA2_n18}
C {devices/lab_pin.sym} 5400 -450 0 1 {name=l125 sig_type=std_logic lab=RA2_n17}
C {devices/lab_pin.sym} 5380 -400 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5700 -400 0 0 {name=RA2_19
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5700 -350 0 1 {name=l127 sig_type=std_logic lab=RA2_n19}
C {devices/lab_pin.sym} 5700 -450 0 1 {name=l128 sig_type=std_logic lab=RA2_n18}
C {devices/lab_pin.sym} 5680 -400 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6000 -400 0 0 {name=RA2_20
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6000 -350 0 1 {name=l130 sig_type=std_logic lab=QE}
C {devices/lab_pin.sym} 6000 -450 0 1 {name=l131 sig_type=std_logic lab=RA2_n19}
C {devices/lab_pin.sym} 5980 -400 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6300 -400 0 0 {name=RA2_X2
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6300 -350 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6300 -450 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6280 -400 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -600 0 0 {name=RB1_X1
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -550 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -650 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -600 0 0 {name=RB1_1
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -550 0 1 {name=l139 sig_type=std_logic lab=RB1_n1}
C {devices/lab_pin.sym} 300 -650 0 1 {name=l140 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -600 0 0 {name=RB1_2
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -550 0 1 {name=l142 sig_type=std_logic lab=RB1_n2}
C {devices/lab_pin.sym} 600 -650 0 1 {name=l143 sig_type=std_logic lab=RB1_n1}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -600 0 0 {name=RB1_3
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -550 0 1 {name=l145 sig_type=std_logic lab=RB1_n3}
C {devices/lab_pin.sym} 900 -650 0 1 {name=l146 sig_type=std_logic lab=RB1_n2}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -600 0 0 {name=RB1_4
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -550 0 1 {name=l148 sig_type=std_logic lab=RB1_n4}
C {devices/lab_pin.sym} 1200 -650 0 1 {name=l149 sig_type=std_logic lab=RB1_n3}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -600 0 0 {name=RB1_5
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -550 0 1 {name=l151 sig_type=std_logic lab=RB1_n5}
C {devices/lab_pin.sym} 1500 -650 0 1 {name=l152 sig_type=std_logic lab=RB1_n4}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 -600 0 0 {name=RB1_6
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -550 0 1 {name=l154 sig_type=std_logic lab=RB1_n6}
C {devices/lab_pin.sym} 1800 -650 0 1 {name=l155 sig_type=std_logic lab=RB1_n5}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 -600 0 0 {name=RB1_7
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -550 0 1 {name=l157 sig_type=std_logic lab=RB1_n7}
C {devices/lab_pin.sym} 2100 -650 0 1 {name=l158 sig_type=std_logic lab=RB1_n6}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 -600 0 0 {name=RB1_8
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -550 0 1 {name=l160 sig_type=std_logic lab=RB1_n8}
C {devices/lab_pin.sym} 2400 -650 0 1 {name=l161 sig_type=std_logic lab=RB1_n7}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2700 -600 0 0 {name=RB1_9
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 -550 0 1 {name=l163 sig_type=std_logic lab=RB1_n9}
C {devices/lab_pin.sym} 2700 -650 0 1 {name=l164 sig_type=std_logic lab=RB1_n8}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3000 -600 0 0 {name=RB1_10
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -550 0 1 {name=l166 sig_type=std_logic lab=RB1_n10}
C {devices/lab_pin.sym} 3000 -650 0 1 {name=l167 sig_type=std_logic lab=RB1_n9}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3300 -600 0 0 {name=RB1_11
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 -550 0 1 {name=l169 sig_type=std_logic lab=RB1_n11}
C {devices/lab_pin.sym} 3300 -650 0 1 {name=l170 sig_type=std_logic lab=RB1_n10}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3600 -600 0 0 {name=RB1_12
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 -550 0 1 {name=l172 sig_type=std_logic lab=RB1_n12}
C {devices/lab_pin.sym} 3600 -650 0 1 {name=l173 sig_type=std_logic lab=RB1_n11}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3900 -600 0 0 {name=RB1_13
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3900 -550 0 1 {name=l175 sig_type=std_logic lab=RB1_n13}
C {devices/lab_pin.sym} 3900 -650 0 1 {name=l176 sig_type=std_logic lab=RB1_n12}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4200 -600 0 0 {name=RB1_14
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4200 -550 0 1 {name=l178 sig_type=std_logic lab=RB1_n14}
C {devices/lab_pin.sym} 4200 -650 0 1 {name=l179 sig_type=std_logic lab=RB1_n13}
C {devices/lab_pin.sym} 4180 -600 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4500 -600 0 0 {name=RB1_15
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4500 -550 0 1 {name=l181 sig_type=std_logic lab=RB1_n15}
C {devices/lab_pin.sym} 4500 -650 0 1 {name=l182 sig_type=std_logic lab=RB1_n14}
C {devices/lab_pin.sym} 4480 -600 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4800 -600 0 0 {name=RB1_16
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4800 -550 0 1 {name=l184 sig_type=std_logic lab=RB1_n16}
C {devices/lab_pin.sym} 4800 -650 0 1 {name=l185 sig_type=std_logic lab=RB1_n15}
C {devices/lab_pin.sym} 4780 -600 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5100 -600 0 0 {name=RB1_17
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 -550 0 1 {name=l187 sig_type=std_logic lab=RB1_n17}
C {devices/lab_pin.sym} 5100 -650 0 1 {name=l188 sig_type=std_logic lab=RB1_n16}
C {devices/lab_pin.sym} 5080 -600 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5400 -600 0 0 {name=RB1_18
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5400 -550 0 1 {name=l190 sig_type=std_logic lab=RB1_n18}
C {devices/lab_pin.sym} 5400 -650 0 1 {name=l191 sig_type=std_logic lab=RB1_n17}
C {devices/lab_pin.sym} 5380 -600 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5700 -600 0 0 {name=RB1_19
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5700 -550 0 1 {name=l193 sig_type=std_logic lab=RB_j1}
C {devices/lab_pin.sym} 5700 -650 0 1 {name=l194 sig_type=std_logic lab=RB1_n18}
C {devices/lab_pin.sym} 5680 -600 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6000 -600 0 0 {name=RB1_X2
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6000 -550 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6000 -650 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5980 -600 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -800 0 0 {name=RB2_X1
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -750 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -850 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -800 0 0 {name=RB2_1
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -750 0 1 {name=l202 sig_type=std_logic lab=RB2_n1}
C {devices/lab_pin.sym} 300 -850 0 1 {name=l203 sig_type=std_logic lab=RB_j1}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -800 0 0 {name=RB2_2
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -750 0 1 {name=l205 sig_type=std_logic lab=RB2_n2}
C {devices/lab_pin.sym} 600 -850 0 1 {name=l206 sig_type=std_logic lab=RB2_n1}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -800 0 0 {name=RB2_3
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -750 0 1 {name=l208 sig_type=std_logic lab=RB2_n3}
C {devices/lab_pin.sym} 900 -850 0 1 {name=l209 sig_type=std_logic lab=RB2_n2}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -800 0 0 {name=RB2_4
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -750 0 1 {name=l211 sig_type=std_logic lab=RB2_n4}
C {devices/lab_pin.sym} 1200 -850 0 1 {name=l212 sig_type=std_logic lab=RB2_n3}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -800 0 0 {name=RB2_5
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -750 0 1 {name=l214 sig_type=std_logic lab=RB2_n5}
C {devices/lab_pin.sym} 1500 -850 0 1 {name=l215 sig_type=std_logic lab=RB2_n4}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 -800 0 0 {name=RB2_6
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -750 0 1 {name=l217 sig_type=std_logic lab=RB2_n6}
C {devices/lab_pin.sym} 1800 -850 0 1 {name=l218 sig_type=std_logic lab=RB2_n5}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 -800 0 0 {name=RB2_7
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -750 0 1 {name=l220 sig_type=std_logic lab=RB2_n7}
C {devices/lab_pin.sym} 2100 -850 0 1 {name=l221 sig_type=std_logic lab=RB2_n6}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 -800 0 0 {name=RB2_8
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -750 0 1 {name=l223 sig_type=std_logic lab=RB2_n8}
C {devices/lab_pin.sym} 2400 -850 0 1 {name=l224 sig_type=std_logic lab=RB2_n7}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2700 -800 0 0 {name=RB2_9
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 -750 0 1 {name=l226 sig_type=std_logic lab=RB2_n9}
C {devices/lab_pin.sym} 2700 -850 0 1 {name=l227 sig_type=std_logic lab=RB2_n8}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3000 -800 0 0 {name=RB2_10
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -750 0 1 {name=l229 sig_type=std_logic lab=RB2_n10}
C {devices/lab_pin.sym} 3000 -850 0 1 {name=l230 sig_type=std_logic lab=RB2_n9}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3300 -800 0 0 {name=RB2_11
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 -750 0 1 {name=l232 sig_type=std_logic lab=RB2_n11}
C {devices/lab_pin.sym} 3300 -850 0 1 {name=l233 sig_type=std_logic lab=RB2_n10}
C {devices/lab_pin.sym} 3280 -800 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3600 -800 0 0 {name=RB2_12
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 -750 0 1 {name=l235 sig_type=std_logic lab=RB2_n12}
C {devices/lab_pin.sym} 3600 -850 0 1 {name=l236 sig_type=std_logic lab=RB2_n11}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3900 -800 0 0 {name=RB2_13
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3900 -750 0 1 {name=l238 sig_type=std_logic lab=RB2_n13}
C {devices/lab_pin.sym} 3900 -850 0 1 {name=l239 sig_type=std_logic lab=RB2_n12}
C {devices/lab_pin.sym} 3880 -800 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4200 -800 0 0 {name=RB2_14
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4200 -750 0 1 {name=l241 sig_type=std_logic lab=RB2_n14}
C {devices/lab_pin.sym} 4200 -850 0 1 {name=l242 sig_type=std_logic lab=RB2_n13}
C {devices/lab_pin.sym} 4180 -800 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4500 -800 0 0 {name=RB2_15
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4500 -750 0 1 {name=l244 sig_type=std_logic lab=RB2_n15}
C {devices/lab_pin.sym} 4500 -850 0 1 {name=l245 sig_type=std_logic lab=RB2_n14}
C {devices/lab_pin.sym} 4480 -800 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4800 -800 0 0 {name=RB2_16
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 4800 -750 0 1 {name=l247 sig_type=std_logic lab=RB2_n16}
C {devices/lab_pin.sym} 4800 -850 0 1 {name=l248 sig_type=std_logic lab=RB2_n15}
C {devices/lab_pin.sym} 4780 -800 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5100 -800 0 0 {name=RB2_17
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5100 -750 0 1 {name=l250 sig_type=std_logic lab=RB2_n17}
C {devices/lab_pin.sym} 5100 -850 0 1 {name=l251 sig_type=std_logic lab=RB2_n16}
C {devices/lab_pin.sym} 5080 -800 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5400 -800 0 0 {name=RB2_18
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5400 -750 0 1 {name=l253 sig_type=std_logic lab=RB2_n18}
C {devices/lab_pin.sym} 5400 -850 0 1 {name=l254 sig_type=std_logic lab=RB2_n17}
C {devices/lab_pin.sym} 5380 -800 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5700 -800 0 0 {name=RB2_19
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 5700 -750 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5700 -850 0 1 {name=l257 sig_type=std_logic lab=RB2_n18}
C {devices/lab_pin.sym} 5680 -800 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6000 -800 0 0 {name=RB2_X2
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 6000 -750 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6000 -850 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5980 -800 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MVX1
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1050 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1000 0 0 {name=MV1
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -950 0 1 {name=l266 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l267 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 320 -1050 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1000 0 0 {name=MV2
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -950 0 1 {name=l270 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l271 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 620 -1050 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -1000 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1000 0 0 {name=MVX2
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -950 0 1 {name=l274 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l275 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -1050 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l277 sig_type=std_logic lab=VDD}
