v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VB1 dir=inout}
L 4 -120 -60 -100 -60 {}
T {VB1} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VSS dir=inout}
L 4 -120 -40 -100 -40 {}
T {VSS} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VDD dir=inout}
L 4 -120 -20 -100 -20 {}
T {VDD} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VBN dir=inout}
L 4 -120 0 -100 0 {}
T {VBN} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SERVO dir=inout}
L 4 -120 20 -100 20 {}
T {SERVO} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=FOLLOWER dir=inout}
L 4 -120 40 -100 40 {}
T {FOLLOWER} -95 34 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 84 0 0 0.25 0.25 {}
T {generated from cg_replica.sch by tools/boxsym.tcl (make symbols)} -100 110 0 0 0.15 0.15 {layer=13}
