* Schematic netlist of ramp at commit e22f75b (81 fixed MiM units and 127 in the bank, 2.00 um),
* written by thrsize emit netlist from design/ramp.sch and kept for the hand-calculation tests
.subckt ramp VDD VSS PWRUP PG RST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RAMP
*.PININFO VDD:B VSS:B PWRUP:B PG:B RST:B TRIM0:B TRIM1:B TRIM2:B TRIM3:B TRIM4:B TRIM5:B TRIM6:B RAMP:B
XCX1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX21 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX22 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX23 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX24 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX25 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX26 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX27 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX28 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX29 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX30 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX31 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB3_4 VSS B3 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB3_5 VSS B3 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB3_6 VSS B3 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB3_7 VSS B3 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB3_8 VSS B3 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB2_1 VSS B2 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB2_2 VSS B2 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB2_3 VSS B2 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB2_4 VSS B2 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB1_1 VSS B1 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB1_2 VSS B1 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB0_1 VSS B0 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX32 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX33 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX34 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX35 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX36 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX37 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX38 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX39 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX40 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX41 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX42 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX43 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX44 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX45 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX46 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX47 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX48 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX49 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_60 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_61 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_62 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_63 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_64 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_1 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_2 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_3 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_4 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_5 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_6 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_7 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_8 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_9 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_10 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_11 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_12 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_13 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_14 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_15 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_16 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_17 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_18 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_19 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_20 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_21 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_22 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_23 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX50 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX51 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_4 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_5 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_6 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_7 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_8 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_9 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_10 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_11 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_12 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_13 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_14 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_15 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_16 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_17 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_18 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_19 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_20 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_21 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_22 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_23 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_24 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_25 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_26 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_27 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_28 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_29 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_30 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_31 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX52 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX53 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF29 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF30 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF31 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF32 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF33 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF34 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF35 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF36 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF37 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF38 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF39 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF40 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF41 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF42 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF43 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF44 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF45 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF46 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF47 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF48 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF49 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF50 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF51 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF52 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF53 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF54 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF55 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF56 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX54 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX55 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF1 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF2 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF3 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF4 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF5 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF6 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF7 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF8 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF9 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF10 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF11 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF12 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF13 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF14 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF15 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF16 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF17 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF18 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF19 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF20 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF21 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF22 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF23 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF24 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF25 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF26 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF27 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF28 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX56 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX57 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF57 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF58 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF59 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF60 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF61 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF62 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF63 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF64 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF65 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF66 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF67 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF68 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF69 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF70 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF71 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF72 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF73 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF74 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF75 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF76 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF77 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF78 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF79 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF80 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCF81 VSS RAMP sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_1 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_2 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_3 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX58 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX59 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_32 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_33 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_34 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_35 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_36 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_37 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_38 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_39 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_40 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_41 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_42 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_43 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_44 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_45 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_46 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_47 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_48 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_49 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_50 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_51 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_52 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_53 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_54 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_55 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_56 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_57 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_58 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB6_59 VSS B6 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX60 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX61 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_24 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_25 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_26 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_27 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_28 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_29 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_30 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_31 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB5_32 VSS B5 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_1 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_2 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_3 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_4 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_5 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_6 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_7 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_8 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_9 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_10 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_11 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_12 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_13 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_14 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_15 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB4_16 VSS B4 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB3_1 VSS B3 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB3_2 VSS B3 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCB3_3 VSS B3 sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX62 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX63 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX64 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX65 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX66 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX67 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX68 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX69 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX70 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX71 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX72 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX73 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX74 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX75 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX76 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX77 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX78 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX79 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX80 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX81 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX82 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX83 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX84 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX85 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX86 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX87 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX88 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX89 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX90 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX91 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XCX92 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.00 L=2.00 m=1
XMNB VC VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=4.0 nf=1 m=1
XMNC VC PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
XMNP PDB PWRUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=1.0 nf=1 m=1
XMND RAMP PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=1.0 nf=1 m=1
XMRS RAMP RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4.0 nf=1 m=1
XMT0 RAMP TRIM0 B0 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMT1 RAMP TRIM1 B1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMT2 RAMP TRIM2 B2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.50 nf=1 m=1
XMT3 RAMP TRIM3 B3 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.00 nf=1 m=1
XMT4 RAMP TRIM4 B4 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2.00 nf=1 m=1
XMT5 RAMP TRIM5 B5 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4.00 nf=1 m=1
XMT6 RAMP TRIM6 B6 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8.00 nf=1 m=1
XMZ0 B0 PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=0.42 nf=1 m=1
XMZ1 B1 PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=0.42 nf=1 m=1
XMZ2 B2 PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=0.42 nf=1 m=1
XMZ3 B3 PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=0.42 nf=1 m=1
XMZ4 B4 PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=0.42 nf=1 m=1
XMZ5 B5 PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=0.42 nf=1 m=1
XMZ6 B6 PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=0.42 nf=1 m=1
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
