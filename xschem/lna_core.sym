v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -100 -150 100 -150 {}
L 4 100 -150 100 150 {}
L 4 100 150 -100 150 {}
L 4 -100 150 -100 -150 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=VDDC dir=inout}
L 4 -120 -130 -100 -130 {}
T {VDDC} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=VSS dir=inout}
L 4 -120 -110 -100 -110 {}
T {VSS} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VB1 dir=inout}
L 4 -120 -90 -100 -90 {}
T {VB1} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=INP dir=inout}
L 4 -120 -70 -100 -70 {}
T {INP} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=INN dir=inout}
L 4 -120 -50 -100 -50 {}
T {INN} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=G1P dir=inout}
L 4 -120 -30 -100 -30 {}
T {G1P} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=G1N dir=inout}
L 4 -120 -10 -100 -10 {}
T {G1N} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=G2P dir=inout}
L 4 -120 10 -100 10 {}
T {G2P} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=G2N dir=inout}
L 4 -120 30 -100 30 {}
T {G2N} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=TP dir=inout}
L 4 -120 50 -100 50 {}
T {TP} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=TN dir=inout}
L 4 -120 70 -100 70 {}
T {TN} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=COP dir=inout}
L 4 -120 90 -100 90 {}
T {COP} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=CON dir=inout}
L 4 -120 110 -100 110 {}
T {CON} -95 104 0 0 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.25 0.25 {}
T {@name} -60 154 0 0 0.25 0.25 {}
T {generated from lna_core.sch by tools/boxsym.tcl (make symbols)} -100 180 0 0 0.15 0.15 {layer=13}
