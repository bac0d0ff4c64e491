* Schematic netlist of ramp with the first cut's C_T (110 fixed units of 1.97 um), written by
* thrsize emit netlist from design/ramp.sch at commit 260e091, kept for the hand-calculation tests
.subckt ramp VDD VSS PWRUP PG RST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RAMP
*.PININFO VDD:B VSS:B PWRUP:B PG:B RST:B TRIM0:B TRIM1:B TRIM2:B TRIM3:B TRIM4:B TRIM5:B TRIM6:B RAMP:B
XCX1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_3 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_4 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_5 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_6 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_7 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_8 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_9 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_10 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_11 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_12 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_13 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_14 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_15 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_16 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB3_1 RAMP B3 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB3_2 RAMP B3 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX21 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_3 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_4 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_5 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_6 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_7 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_8 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_9 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_10 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_11 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_12 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_13 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_14 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_15 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_16 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_17 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_18 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX22 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX23 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_35 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_36 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_37 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_38 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_39 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_40 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_41 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_42 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_43 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_44 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_45 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_46 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_47 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_48 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_49 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_50 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX24 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX25 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_3 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_4 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_5 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_6 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_7 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_8 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_9 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_10 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_11 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_12 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_13 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_14 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_15 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_16 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_17 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_18 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX26 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX27 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF81 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF82 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF83 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF84 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF85 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF86 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF87 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF88 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF89 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF90 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF91 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF92 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF93 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF94 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF95 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF96 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX28 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX29 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF49 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF50 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF51 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF52 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF53 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF54 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF55 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF56 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF57 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF58 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF59 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF60 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF61 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF62 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF63 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF64 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX30 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX31 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF17 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF18 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF19 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF20 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF21 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF22 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF23 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF24 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF25 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF26 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF27 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF28 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF29 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF30 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF31 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF32 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX32 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX33 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF2 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF3 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF4 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF5 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF6 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF7 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF8 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF9 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF10 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF11 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF12 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF13 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF14 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF15 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF16 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX34 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX35 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF33 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF34 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF35 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF36 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF37 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF38 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF39 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF40 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF41 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF42 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF43 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF44 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF45 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF46 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF47 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF48 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX36 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX37 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF65 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF66 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF67 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF68 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF69 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF70 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF71 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF72 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF73 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF74 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF75 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF76 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF77 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF78 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF79 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF80 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX38 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX39 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF97 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF98 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF99 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF100 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF101 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF102 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF103 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF104 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF105 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF106 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF107 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF108 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF109 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCF110 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_1 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_2 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX40 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX41 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_19 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_20 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_21 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_22 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_23 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_24 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_25 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_26 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_27 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_28 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_29 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_30 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_31 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_32 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_33 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_34 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX42 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX43 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_51 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_52 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_53 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_54 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_55 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_56 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_57 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_58 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_59 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_60 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_61 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_62 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_63 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB6_64 RAMP B6 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_1 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_2 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX44 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX45 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_19 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_20 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_21 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_22 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_23 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_24 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_25 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_26 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_27 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_28 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_29 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_30 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_31 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB5_32 RAMP B5 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_1 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB4_2 RAMP B4 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX46 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX47 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB3_3 RAMP B3 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB3_4 RAMP B3 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB3_5 RAMP B3 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB3_6 RAMP B3 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB3_7 RAMP B3 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB3_8 RAMP B3 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB2_1 RAMP B2 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB2_2 RAMP B2 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB2_3 RAMP B2 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB2_4 RAMP B2 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB1_1 RAMP B1 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB1_2 RAMP B1 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCB0_1 RAMP B0 sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX48 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX49 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX50 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX51 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX52 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX53 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX54 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX55 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX56 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX57 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX58 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX59 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX60 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX61 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX62 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX63 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX64 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX65 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX66 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX67 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX68 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XCX69 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1.97 L=1.97 m=1
XMNB VC VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=4.0 nf=1 m=1
XMNC VC PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMNP PDB PWRUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=1.0 nf=1 m=1
XMND RAMP PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=1.0 nf=1 m=1
XMRS RAMP RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4.0 nf=1 m=1
XMT0 B0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMT1 B1 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMT2 B2 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.50 nf=1 m=1
XMT3 B3 TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.00 nf=1 m=1
XMT4 B4 TRIM4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2.00 nf=1 m=1
XMT5 B5 TRIM5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4.00 nf=1 m=1
XMT6 B6 TRIM6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8.00 nf=1 m=1
XMCX1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
XMC1 RAMP VC RC VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
XMC2 RAMP VC RC VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
XMC3 RAMP VC RC VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
XMC4 RAMP VC RC VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
XMC5 RAMP VC RC VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
XMC6 RAMP VC RC VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
XMC7 RAMP VC RC VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
XMC8 RAMP VC RC VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
XMCX2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
XMPP PDB PWRUP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMRX1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
XMR1 RC PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
XMR2 RC PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
XMR3 RC PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
XMR4 RC PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
XMB VC PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
XMR5 RC PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
XMR6 RC PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
XMR7 RC PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
XMR8 RC PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
XMRX2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=4.0 nf=1 m=1
.ends
