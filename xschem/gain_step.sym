v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VDD dir=inout}
L 4 -120 -50 -100 -50 {}
T {VDD} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VSS dir=inout}
L 4 -120 -30 -100 -30 {}
T {VSS} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=GSTEP dir=inout}
L 4 -120 -10 -100 -10 {}
T {GSTEP} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=COP dir=inout}
L 4 -120 10 -100 10 {}
T {COP} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=CON dir=inout}
L 4 -120 30 -100 30 {}
T {CON} -95 24 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} -60 74 0 0 0.25 0.25 {}
T {generated from gain_step.sch by tools/boxsym.tcl (make symbols)} -100 100 0 0 0.15 0.15 {layer=13}
