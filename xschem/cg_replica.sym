v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VB1 dir=inout}
L 4 -120 -40 -100 -40 {}
T {VB1} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSS dir=inout}
L 4 -120 -20 -100 -20 {}
T {VSS} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VBN dir=inout}
L 4 -120 20 -100 20 {}
T {VBN} -95 14 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} -60 64 0 0 0.25 0.25 {}
T {generated from cg_replica.sch by tools/boxsym.tcl (make symbols)} -100 90 0 0 0.15 0.15 {layer=13}
