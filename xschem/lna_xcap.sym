v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=INP dir=inout}
L 4 -120 -90 -100 -90 {}
T {INP} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=INN dir=inout}
L 4 -120 -70 -100 -70 {}
T {INN} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=G2P dir=inout}
L 4 -120 -50 -100 -50 {}
T {G2P} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=G2N dir=inout}
L 4 -120 -30 -100 -30 {}
T {G2N} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=TP dir=inout}
L 4 -120 -10 -100 -10 {}
T {TP} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=TN dir=inout}
L 4 -120 10 -100 10 {}
T {TN} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=G1P dir=inout}
L 4 -120 30 -100 30 {}
T {G1P} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=G1N dir=inout}
L 4 -120 50 -100 50 {}
T {G1N} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=VSS dir=inout}
L 4 -120 70 -100 70 {}
T {VSS} -95 64 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} -60 114 0 0 0.25 0.25 {}
T {generated from lna_xcap.sch by tools/boxsym.tcl (make symbols)} -100 140 0 0 0.15 0.15 {layer=13}
