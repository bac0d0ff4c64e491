v {xschem version=3.4.7 file_version=1.2
* written by thrsize emit from the cell dict of ptat_core
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 80 {}
L 4 -110 80 110 80 {}
L 4 -110 -80 -110 80 {}
L 7 -130 -60 -110 -60 {}
L 7 -130 -20 -110 -20 {}
L 7 -130 20 -110 20 {}
L 7 -130 60 -110 60 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=VDD dir=inout}
B 5 -132.5 -22.5 -127.5 -17.5 {name=VSS dir=inout}
B 5 -132.5 17.5 -127.5 22.5 {name=PWRUP dir=inout}
B 5 -132.5 57.5 -127.5 62.5 {name=PG dir=inout}
T {VDD} -105 -64 0 0 0.2 0.2 {}
T {VSS} -105 -24 0 0 0.2 0.2 {}
T {PWRUP} -105 16 0 0 0.2 0.2 {}
T {PG} -105 56 0 0 0.2 0.2 {}
T {@symname} 0 -105 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.3 0.3 {hcenter=true}
