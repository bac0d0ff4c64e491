v {xschem version=3.4.7 file_version=1.2
* written by thrsize emit from the cell dict of vref
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 7 -80 -60 -60 -60 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=PG dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VREF dir=inout}
T {VDD} -55 -64 0 0 0.2 0.2 {}
T {VSS} -55 -24 0 0 0.2 0.2 {}
T {PG} -55 16 0 0 0.2 0.2 {}
T {VREF} -55 56 0 0 0.2 0.2 {}
T {@symname} 0 -105 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.3 0.3 {hcenter=true}
