v {xschem version=3.4.7 file_version=1.2
* written by thrsize emit from the cell dict of comparator
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 -120 160 120 160 {}
L 4 -120 -160 -120 160 {}
L 7 -140 -140 -120 -140 {}
L 7 -140 -100 -120 -100 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 -140 60 -120 60 {}
L 7 -140 100 -120 100 {}
L 7 -140 140 -120 140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=VDD dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VSS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=PWRUP dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=PG dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=VREF dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=RAMP dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=RST dir=inout}
B 5 -142.5 137.5 -137.5 142.5 {name=OSC dir=inout}
T {VDD} -115 -144 0 0 0.2 0.2 {}
T {VSS} -115 -104 0 0 0.2 0.2 {}
T {PWRUP} -115 -64 0 0 0.2 0.2 {}
T {PG} -115 -24 0 0 0.2 0.2 {}
T {VREF} -115 16 0 0 0.2 0.2 {}
T {RAMP} -115 56 0 0 0.2 0.2 {}
T {RST} -115 96 0 0 0.2 0.2 {}
T {OSC} -115 136 0 0 0.2 0.2 {}
T {@symname} 0 -185 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 165 0 0 0.3 0.3 {hcenter=true}
