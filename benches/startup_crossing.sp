* startup crossing bench: the whole loop started by PWRUP, run to 10 us plus one gate window

.param vdd=3.3

vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* PWRUP and the trim code come from 3.3 V inverters, as the microcontroller drives them
vpwrupb pwrupb 0 pulse({vdd} 0 0.5u 1n 1n 1 2)
xpwrupp pwrup pwrupb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
xpwrupn pwrup pwrupb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

* code 3, which trims tt transistors with high passives to 2.19 MHz at 27 C
vset set 0 {vdd}
vclear clear 0 0
xtrim0p trim0 clear vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
xtrim0n trim0 clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xtrim1p trim1 clear vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
xtrim1n trim1 clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xtrim2p trim2 set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
xtrim2n trim2 set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xtrim3p trim3 set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
xtrim3n trim3 set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xtrim4p trim4 set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
xtrim4n trim4 set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xtrim5p trim5 set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
xtrim5n trim5 set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xtrim6p trim6 set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
xtrim6n trim6 set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5

xcore vdd vss pwrup pg ptat_core
xvref vdd vss pg vref vref
xramp vdd vss pwrup pg rst trim0 trim1 trim2 trim3 trim4 trim5 trim6 ramp ramp
xcomp vdd vss pwrup pg vref ramp rst osc comparator

* OSC into two inverter inputs and 20 fF of wiring
xload1p load1 osc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
xload1n load1 osc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xload2p load2 osc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
xload2n load2 osc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
cwire osc 0 20f

* The operating point is the power-down state, with no initial condition. The post
* script finds the periods and the kicks in the waveforms that wrdata leaves here.
.control
tran 0.5n 41u 0 0.5n
meas tran tpwrup_s when v(pwrup)=v(half) rise=1
wrdata startup_crossing.txt v(osc) v(xcore.su)
.endc

.end
