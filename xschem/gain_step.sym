v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD33 dir=inout}
L 4 -120 -80 -100 -80 {}
T {VDD33} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout}
L 4 -120 -60 -100 -60 {}
T {VDD} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VSS dir=inout}
L 4 -120 -40 -100 -40 {}
T {VSS} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=GSTEP dir=inout}
L 4 -120 -20 -100 -20 {}
T {GSTEP} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=COP dir=inout}
L 4 -120 0 -100 0 {}
T {COP} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CON dir=inout}
L 4 -120 20 -100 20 {}
T {CON} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TP dir=inout}
L 4 -120 40 -100 40 {}
T {TP} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TN dir=inout}
L 4 -120 60 -100 60 {}
T {TN} -95 54 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} -60 104 0 0 0.25 0.25 {}
T {generated from gain_step.sch by tools/boxsym.tcl (make symbols)} -100 130 0 0 0.15 0.15 {layer=13}
