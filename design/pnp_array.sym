v {xschem version=3.4.7 file_version=1.2
* written by thrsize emit from the cell dict of pnp_array
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -110 -60 110 -60 {}
L 4 110 -60 110 60 {}
L 4 -110 60 110 60 {}
L 4 -110 -60 -110 60 {}
L 7 -130 -40 -110 -40 {}
L 7 -130 0 -110 0 {}
L 7 -130 40 -110 40 {}
B 5 -132.5 -42.5 -127.5 -37.5 {name=E1 dir=inout}
B 5 -132.5 -2.5 -127.5 2.5 {name=E8 dir=inout}
B 5 -132.5 37.5 -127.5 42.5 {name=VSS dir=inout}
T {E1} -105 -44 0 0 0.2 0.2 {}
T {E8} -105 -4 0 0 0.2 0.2 {}
T {VSS} -105 36 0 0 0.2 0.2 {}
T {@symname} 0 -85 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.3 0.3 {hcenter=true}
