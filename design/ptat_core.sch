v {xschem version=3.4.7 file_version=1.2
* written by thrsize emit from the cell dict of ptat_core
}
G {}
K {}
V {}
S {}
E {}
T {pnp} -150 -10 0 0 0.3 0.3 {}
T {r1} -150 -210 0 0 0.3 0.3 {}
T {r3a} -150 -410 0 0 0.3 0.3 {}
T {r3b} -150 -610 0 0 0.3 0.3 {}
T {rs} -150 -810 0 0 0.3 0.3 {}
T {nmos} -150 -1010 0 0 0.3 0.3 {}
T {ota} -150 -1210 0 0 0.3 0.3 {}
T {mirror} -150 -1410 0 0 0.3 0.3 {}
N 0 -170 0 -150 {lab=VSS}
N 0 -250 0 -230 {lab=VSS}
N 300 -170 300 -150 {lab=R1_n1}
N 300 -250 300 -230 {lab=EB}
N 600 -170 600 -150 {lab=EC}
N 600 -250 600 -230 {lab=R1_n1}
N 900 -170 900 -150 {lab=VSS}
N 900 -250 900 -230 {lab=VSS}
N 0 -370 0 -350 {lab=VSS}
N 0 -450 0 -430 {lab=VSS}
N 300 -370 300 -350 {lab=R3A_n1}
N 300 -450 300 -430 {lab=EA}
N 600 -370 600 -350 {lab=R3A_n2}
N 600 -450 600 -430 {lab=R3A_n1}
N 900 -370 900 -350 {lab=R3A_n3}
N 900 -450 900 -430 {lab=R3A_n2}
N 1200 -370 1200 -350 {lab=R3A_n4}
N 1200 -450 1200 -430 {lab=R3A_n3}
N 1500 -370 1500 -350 {lab=VSS}
N 1500 -450 1500 -430 {lab=R3A_n4}
N 1800 -370 1800 -350 {lab=VSS}
N 1800 -450 1800 -430 {lab=VSS}
N 0 -570 0 -550 {lab=VSS}
N 0 -650 0 -630 {lab=VSS}
N 300 -570 300 -550 {lab=R3B_n1}
N 300 -650 300 -630 {lab=EB}
N 600 -570 600 -550 {lab=R3B_n2}
N 600 -650 600 -630 {lab=R3B_n1}
N 900 -570 900 -550 {lab=R3B_n3}
N 900 -650 900 -630 {lab=R3B_n2}
N 1200 -570 1200 -550 {lab=R3B_n4}
N 1200 -650 1200 -630 {lab=R3B_n3}
N 1500 -570 1500 -550 {lab=VSS}
N 1500 -650 1500 -630 {lab=R3B_n4}
N 1800 -570 1800 -550 {lab=VSS}
N 1800 -650 1800 -630 {lab=VSS}
N 0 -770 0 -750 {lab=VSS}
N 0 -850 0 -830 {lab=VSS}
N 300 -770 300 -750 {lab=RS_n1}
N 300 -850 300 -830 {lab=VS}
N 600 -770 600 -750 {lab=RS_n2}
N 600 -850 600 -830 {lab=RS_n1}
N 900 -770 900 -750 {lab=RS_n3}
N 900 -850 900 -830 {lab=RS_n2}
N 1200 -770 1200 -750 {lab=RS_n4}
N 1200 -850 1200 -830 {lab=RS_n3}
N 1500 -770 1500 -750 {lab=RS_n5}
N 1500 -850 1500 -830 {lab=RS_n4}
N 1800 -770 1800 -750 {lab=RS_n6}
N 1800 -850 1800 -830 {lab=RS_n5}
N 2100 -770 2100 -750 {lab=RS_n7}
N 2100 -850 2100 -830 {lab=RS_n6}
N 2400 -770 2400 -750 {lab=RS_n8}
N 2400 -850 2400 -830 {lab=RS_n7}
N 2700 -770 2700 -750 {lab=RS_n9}
N 2700 -850 2700 -830 {lab=RS_n8}
N 3000 -770 3000 -750 {lab=RS_n10}
N 3000 -850 3000 -830 {lab=RS_n9}
N 3300 -770 3300 -750 {lab=VSS}
N 3300 -850 3300 -830 {lab=RS_n10}
N 3600 -770 3600 -750 {lab=VSS}
N 3600 -850 3600 -830 {lab=VSS}
N 20 -1050 20 -1030 {lab=Y}
N 20 -970 20 -950 {lab=VSS}
N 20 -1000 120 -1000 {lab=VSS}
N 320 -1050 320 -1030 {lab=X}
N 320 -970 320 -950 {lab=VSS}
N 320 -1000 420 -1000 {lab=VSS}
N 620 -1050 620 -1030 {lab=PG}
N 620 -970 620 -950 {lab=VSS}
N 620 -1000 720 -1000 {lab=VSS}
N 920 -1050 920 -1030 {lab=SU}
N 920 -970 920 -950 {lab=VSS}
N 920 -1000 1020 -1000 {lab=VSS}
N 1220 -1050 1220 -1030 {lab=Y}
N 1220 -970 1220 -950 {lab=VSS}
N 1220 -1000 1320 -1000 {lab=VSS}
N 1520 -1050 1520 -1030 {lab=PDB}
N 1520 -970 1520 -950 {lab=VSS}
N 1520 -1000 1620 -1000 {lab=VSS}
N 1820 -1050 1820 -1030 {lab=X}
N 1820 -970 1820 -950 {lab=VSS}
N 1820 -1000 1920 -1000 {lab=VSS}
N 2120 -1050 2120 -1030 {lab=SU}
N 2120 -970 2120 -950 {lab=VSS}
N 2120 -1000 2220 -1000 {lab=VSS}
N 20 -1170 20 -1150 {lab=T}
N 20 -1250 20 -1230 {lab=VDD}
N 20 -1200 120 -1200 {lab=VDD}
N 320 -1170 320 -1150 {lab=Y}
N 320 -1250 320 -1230 {lab=T}
N 320 -1200 420 -1200 {lab=VDD}
N 620 -1170 620 -1150 {lab=X}
N 620 -1250 620 -1230 {lab=T}
N 620 -1200 720 -1200 {lab=VDD}
N 920 -1170 920 -1150 {lab=X}
N 920 -1250 920 -1230 {lab=T}
N 920 -1200 1020 -1200 {lab=VDD}
N 1220 -1170 1220 -1150 {lab=Y}
N 1220 -1250 1220 -1230 {lab=T}
N 1220 -1200 1320 -1200 {lab=VDD}
N 1520 -1170 1520 -1150 {lab=PG}
N 1520 -1250 1520 -1230 {lab=VDD}
N 1520 -1200 1620 -1200 {lab=VDD}
N 1820 -1170 1820 -1150 {lab=PG}
N 1820 -1250 1820 -1230 {lab=VDD}
N 1820 -1200 1920 -1200 {lab=VDD}
N 2120 -1170 2120 -1150 {lab=VDD}
N 2120 -1250 2120 -1230 {lab=VDD}
N 2120 -1200 2220 -1200 {lab=VDD}
N 2420 -1170 2420 -1150 {lab=VDD}
N 2420 -1250 2420 -1230 {lab=VDD}
N 2420 -1200 2520 -1200 {lab=VDD}
N 2720 -1170 2720 -1150 {lab=VDD}
N 2720 -1250 2720 -1230 {lab=VDD}
N 2720 -1200 2820 -1200 {lab=VDD}
N 20 -1370 20 -1350 {lab=VDD}
N 20 -1450 20 -1430 {lab=VDD}
N 20 -1400 120 -1400 {lab=VDD}
N 320 -1370 320 -1350 {lab=EA}
N 320 -1450 320 -1430 {lab=VDD}
N 320 -1400 420 -1400 {lab=VDD}
N 620 -1370 620 -1350 {lab=EB}
N 620 -1450 620 -1430 {lab=VDD}
N 620 -1400 720 -1400 {lab=VDD}
N 920 -1370 920 -1350 {lab=VS}
N 920 -1450 920 -1430 {lab=VDD}
N 920 -1400 1020 -1400 {lab=VDD}
N 1220 -1370 1220 -1350 {lab=EB}
N 1220 -1450 1220 -1430 {lab=VDD}
N 1220 -1400 1320 -1400 {lab=VDD}
N 1520 -1370 1520 -1350 {lab=EA}
N 1520 -1450 1520 -1430 {lab=VDD}
N 1520 -1400 1620 -1400 {lab=VDD}
N 1820 -1370 1820 -1350 {lab=VDD}
N 1820 -1450 1820 -1430 {lab=VDD}
N 1820 -1400 1920 -1400 {lab=VDD}
N 2120 -1370 2120 -1350 {lab=SU}
N 2120 -1450 2120 -1430 {lab=VDD}
N 2120 -1400 2220 -1400 {lab=VDD}
N 2420 -1370 2420 -1350 {lab=PDB}
N 2420 -1450 2420 -1430 {lab=VDD}
N 2420 -1400 2520 -1400 {lab=VDD}
N 2720 -1370 2720 -1350 {lab=PG}
N 2720 -1450 2720 -1430 {lab=VDD}
N 2720 -1400 2820 -1400 {lab=VDD}
C {devices/iopin.sym} -300 -1440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -1400 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -1360 0 0 {name=p3 lab=PWRUP}
C {devices/iopin.sym} -300 -1320 0 0 {name=p4 lab=PG}
C {pnp_array.sym} 150 0 0 0 {name=XARR
}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l1 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=EC}
C {devices/lab_pin.sym} 20 40 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -200 0 0 {name=R1_X1
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -200 0 0 {name=R1_1
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l7 sig_type=std_logic lab=R1_n1}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l8 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -200 0 0 {name=R1_2
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -150 0 1 {name=l10 sig_type=std_logic lab=EC}
C {devices/lab_pin.sym} 600 -250 0 1 {name=l11 sig_type=std_logic lab=R1_n1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -200 0 0 {name=R1_X2
model=res_xhigh_po_0p35
L=3.120
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -150 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -400 0 0 {name=R3A_X1
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -400 0 0 {name=R3A_1
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l19 sig_type=std_logic lab=R3A_n1}
C {devices/lab_pin.sym} 300 -450 0 1 {name=l20 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -400 0 0 {name=R3A_2
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l22 sig_type=std_logic lab=R3A_n2}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l23 sig_type=std_logic lab=R3A_n1}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -400 0 0 {name=R3A_3
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l25 sig_type=std_logic lab=R3A_n3}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l26 sig_type=std_logic lab=R3A_n2}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -400 0 0 {name=R3A_4
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -350 0 1 {name=l28 sig_type=std_logic lab=R3A_n4}
C {devices/lab_pin.sym} 1200 -450 0 1 {name=l29 sig_type=std_logic lab=R3A_n3}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -400 0 0 {name=R3A_5
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -450 0 1 {name=l32 sig_type=std_logic lab=R3A_n4}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 -400 0 0 {name=R3A_X2
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -350 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 -450 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -600 0 0 {name=R3B_X1
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -650 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -600 0 0 {name=R3B_1
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -550 0 1 {name=l40 sig_type=std_logic lab=R3B_n1}
C {devices/lab_pin.sym} 300 -650 0 1 {name=l41 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -600 0 0 {name=R3B_2
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -550 0 1 {name=l43 sig_type=std_logic lab=R3B_n2}
C {devices/lab_pin.sym} 600 -650 0 1 {name=l44 sig_type=std_logic lab=R3B_n1}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -600 0 0 {name=R3B_3
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -550 0 1 {name=l46 sig_type=std_logic lab=R3B_n3}
C {devices/lab_pin.sym} 900 -650 0 1 {name=l47 sig_type=std_logic lab=R3B_n2}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -600 0 0 {name=R3B_4
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -550 0 1 {name=l49 sig_type=std_logic lab=R3B_n4}
C {devices/lab_pin.sym} 1200 -650 0 1 {name=l50 sig_type=std_logic lab=R3B_n3}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -600 0 0 {name=R3B_5
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -550 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -650 0 1 {name=l53 sig_type=std_logic lab=R3B_n4}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 -600 0 0 {name=R3B_X2
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -550 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 -650 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -800 0 0 {name=RS_X1
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -750 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -850 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -800 0 0 {name=RS_1
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -750 0 1 {name=l61 sig_type=std_logic lab=RS_n1}
C {devices/lab_pin.sym} 300 -850 0 1 {name=l62 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -800 0 0 {name=RS_2
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -750 0 1 {name=l64 sig_type=std_logic lab=RS_n2}
C {devices/lab_pin.sym} 600 -850 0 1 {name=l65 sig_type=std_logic lab=RS_n1}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -800 0 0 {name=RS_3
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -750 0 1 {name=l67 sig_type=std_logic lab=RS_n3}
C {devices/lab_pin.sym} 900 -850 0 1 {name=l68 sig_type=std_logic lab=RS_n2}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -800 0 0 {name=RS_4
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -750 0 1 {name=l70 sig_type=std_logic lab=RS_n4}
C {devices/lab_pin.sym} 1200 -850 0 1 {name=l71 sig_type=std_logic lab=RS_n3}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -800 0 0 {name=RS_5
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -750 0 1 {name=l73 sig_type=std_logic lab=RS_n5}
C {devices/lab_pin.sym} 1500 -850 0 1 {name=l74 sig_type=std_logic lab=RS_n4}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 -800 0 0 {name=RS_6
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -750 0 1 {name=l76 sig_type=std_logic lab=RS_n6}
C {devices/lab_pin.sym} 1800 -850 0 1 {name=l77 sig_type=std_logic lab=RS_n5}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 -800 0 0 {name=RS_7
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -750 0 1 {name=l79 sig_type=std_logic lab=RS_n7}
C {devices/lab_pin.sym} 2100 -850 0 1 {name=l80 sig_type=std_logic lab=RS_n6}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 -800 0 0 {name=RS_8
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -750 0 1 {name=l82 sig_type=std_logic lab=RS_n8}
C {devices/lab_pin.sym} 2400 -850 0 1 {name=l83 sig_type=std_logic lab=RS_n7}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2700 -800 0 0 {name=RS_9
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2700 -750 0 1 {name=l85 sig_type=std_logic lab=RS_n9}
C {devices/lab_pin.sym} 2700 -850 0 1 {name=l86 sig_type=std_logic lab=RS_n8}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3000 -800 0 0 {name=RS_10
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -750 0 1 {name=l88 sig_type=std_logic lab=RS_n10}
C {devices/lab_pin.sym} 3000 -850 0 1 {name=l89 sig_type=std_logic lab=RS_n9}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3300 -800 0 0 {name=RS_11
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 -750 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -850 0 1 {name=l92 sig_type=std_logic lab=RS_n10}
C {devices/lab_pin.sym} 3280 -800 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3600 -800 0 0 {name=RS_X2
model=res_xhigh_po_0p35
L=23.010
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 -750 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3600 -850 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MNL1
model=nfet_g5v0d10v5
W=2.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1050 0 1 {name=l97 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l98 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -1000 0 0 {name=MNL2
model=nfet_g5v0d10v5
W=2.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1050 0 1 {name=l101 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l102 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 -950 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -1000 0 0 {name=MN2
model=nfet_g5v0d10v5
W=1.620
L=4.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1050 0 1 {name=l105 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l106 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 -950 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -1000 0 0 {name=MS
model=nfet_g5v0d10v5
W=4.0
L=1.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1050 0 1 {name=l109 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l110 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 920 -950 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -1000 0 0 {name=MNK
model=nfet_g5v0d10v5
W=0.42
L=20.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1050 0 1 {name=l113 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l114 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1220 -950 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -1000 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -1000 0 0 {name=MNI
model=nfet_g5v0d10v5
W=1.0
L=2.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -1050 0 1 {name=l117 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l118 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 1520 -950 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -1000 0 0 {name=MNX
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1050 0 1 {name=l121 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l122 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1820 -950 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -1000 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -1000 0 0 {name=MNS
model=nfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -1050 0 1 {name=l125 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l126 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2120 -950 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -1000 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1200 0 0 {name=MTAIL
model=pfet_g5v0d10v5
W=1.0
L=20.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1150 0 1 {name=l129 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l130 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 -1250 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -1200 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1200 0 0 {name=MIN1A
model=pfet_g5v0d10v5
W=2.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1150 0 1 {name=l133 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l134 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 320 -1250 0 1 {name=l135 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 420 -1200 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1200 0 0 {name=MIN2A
model=pfet_g5v0d10v5
W=2.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1150 0 1 {name=l137 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l138 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 620 -1250 0 1 {name=l139 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 720 -1200 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1200 0 0 {name=MIN2B
model=pfet_g5v0d10v5
W=2.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1150 0 1 {name=l141 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l142 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 920 -1250 0 1 {name=l143 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1020 -1200 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1200 0 0 {name=MIN1B
model=pfet_g5v0d10v5
W=2.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1150 0 1 {name=l145 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l146 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 1220 -1250 0 1 {name=l147 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1320 -1200 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -1200 0 0 {name=MPDA
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -1150 0 1 {name=l149 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l150 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1520 -1250 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -1200 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -1200 0 0 {name=MPDB
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1150 0 1 {name=l153 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1780 -1200 0 0 {name=l154 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1820 -1250 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -1200 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -1200 0 0 {name=MCC1
model=pfet_g5v0d10v5
W=12.0
L=12.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -1150 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -1200 0 0 {name=l158 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2120 -1250 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -1200 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -1200 0 0 {name=MCC2
model=pfet_g5v0d10v5
W=12.0
L=12.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -1150 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -1200 0 0 {name=l162 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2420 -1250 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -1200 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -1200 0 0 {name=MCC3
model=pfet_g5v0d10v5
W=12.0
L=12.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1150 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -1200 0 0 {name=l166 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2720 -1250 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -1200 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1400 0 0 {name=MPX1
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1350 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1450 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -1400 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1400 0 0 {name=MP1A
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1350 0 1 {name=l173 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 280 -1400 0 0 {name=l174 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 320 -1450 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -1400 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1400 0 0 {name=MP2A
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1350 0 1 {name=l177 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=l178 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 620 -1450 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -1400 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1400 0 0 {name=MP3
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1350 0 1 {name=l181 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 880 -1400 0 0 {name=l182 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 -1450 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -1400 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1400 0 0 {name=MP2B
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1350 0 1 {name=l185 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 1180 -1400 0 0 {name=l186 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1220 -1450 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -1400 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -1400 0 0 {name=MP1B
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -1350 0 1 {name=l189 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 1480 -1400 0 0 {name=l190 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1520 -1450 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -1400 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -1400 0 0 {name=MPX2
model=pfet_g5v0d10v5
W=4.0
L=8.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1350 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -1400 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -1450 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -1400 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -1400 0 0 {name=MPU
model=pfet_g5v0d10v5
W=0.42
L=20.0
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -1350 0 1 {name=l197 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2080 -1400 0 0 {name=l198 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2120 -1450 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -1400 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -1400 0 0 {name=MPI
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -1350 0 1 {name=l201 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2380 -1400 0 0 {name=l202 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 2420 -1450 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -1400 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -1400 0 0 {name=MPG
model=pfet_g5v0d10v5
W=1.0
L=0.5
nf=1
mult=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1350 0 1 {name=l205 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2680 -1400 0 0 {name=l206 sig_type=std_logic lab=PWRUP}
C {devices/lab_pin.sym} 2720 -1450 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -1400 0 1 {name=l208 sig_type=std_logic lab=VDD}
