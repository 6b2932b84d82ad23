v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=VDD dir=inout}
L 4 -120 -110 -100 -110 {}
T {VDD} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VDD33 dir=inout}
L 4 -120 -90 -100 -90 {}
T {VDD33} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VSS dir=inout}
L 4 -120 -70 -100 -70 {}
T {VSS} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=IREF dir=inout}
L 4 -120 -50 -100 -50 {}
T {IREF} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=TRIM3 dir=inout}
L 4 -120 -30 -100 -30 {}
T {TRIM3} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=TRIM2 dir=inout}
L 4 -120 -10 -100 -10 {}
T {TRIM2} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=TRIM1 dir=inout}
L 4 -120 10 -100 10 {}
T {TRIM1} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=TRIM0 dir=inout}
L 4 -120 30 -100 30 {}
T {TRIM0} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=IBR dir=inout}
L 4 -120 50 -100 50 {}
T {IBR} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=VBN dir=inout}
L 4 -120 70 -100 70 {}
T {VBN} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=IFR dir=inout}
L 4 -120 90 -100 90 {}
T {IFR} -95 84 0 0 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.25 0.25 {}
T {@name} -60 134 0 0 0.25 0.25 {}
T {generated from trim_dac.sch by tools/boxsym.tcl (make symbols)} -100 160 0 0 0.15 0.15 {layer=13}
