v {xschem version=3.4.7 file_version=1.2
* written by thrsize emit from the cell dict of ramp
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -70 -260 70 -260 {}
L 4 70 -260 70 260 {}
L 4 -70 260 70 260 {}
L 4 -70 -260 -70 260 {}
L 7 -90 -240 -70 -240 {}
L 7 -90 -200 -70 -200 {}
L 7 -90 -160 -70 -160 {}
L 7 -90 -120 -70 -120 {}
L 7 -90 -80 -70 -80 {}
L 7 -90 -40 -70 -40 {}
L 7 -90 0 -70 0 {}
L 7 -90 40 -70 40 {}
L 7 -90 80 -70 80 {}
L 7 -90 120 -70 120 {}
L 7 -90 160 -70 160 {}
L 7 -90 200 -70 200 {}
L 7 -90 240 -70 240 {}
B 5 -92.5 -242.5 -87.5 -237.5 {name=VDD dir=inout}
B 5 -92.5 -202.5 -87.5 -197.5 {name=VSS dir=inout}
B 5 -92.5 -162.5 -87.5 -157.5 {name=PWRUP dir=inout}
B 5 -92.5 -122.5 -87.5 -117.5 {name=PG dir=inout}
B 5 -92.5 -82.5 -87.5 -77.5 {name=RST dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=TRIM0 dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=TRIM1 dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=TRIM2 dir=inout}
B 5 -92.5 77.5 -87.5 82.5 {name=TRIM3 dir=inout}
B 5 -92.5 117.5 -87.5 122.5 {name=TRIM4 dir=inout}
B 5 -92.5 157.5 -87.5 162.5 {name=TRIM5 dir=inout}
B 5 -92.5 197.5 -87.5 202.5 {name=TRIM6 dir=inout}
B 5 -92.5 237.5 -87.5 242.5 {name=RAMP dir=inout}
T {VDD} -65 -244 0 0 0.2 0.2 {}
T {VSS} -65 -204 0 0 0.2 0.2 {}
T {PWRUP} -65 -164 0 0 0.2 0.2 {}
T {PG} -65 -124 0 0 0.2 0.2 {}
T {RST} -65 -84 0 0 0.2 0.2 {}
T {TRIM0} -65 -44 0 0 0.2 0.2 {}
T {TRIM1} -65 -4 0 0 0.2 0.2 {}
T {TRIM2} -65 36 0 0 0.2 0.2 {}
T {TRIM3} -65 76 0 0 0.2 0.2 {}
T {TRIM4} -65 116 0 0 0.2 0.2 {}
T {TRIM5} -65 156 0 0 0.2 0.2 {}
T {TRIM6} -65 196 0 0 0.2 0.2 {}
T {RAMP} -65 236 0 0 0.2 0.2 {}
T {@symname} 0 -285 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 265 0 0 0.3 0.3 {hcenter=true}
