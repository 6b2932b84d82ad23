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
B 5 -122.5 -52.5 -117.5 -47.5 {name=VDD33 dir=inout}
L 4 -120 -50 -100 -50 {}
T {VDD33} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VDD dir=inout}
L 4 -120 -30 -100 -30 {}
T {VDD} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VSS dir=inout}
L 4 -120 -10 -100 -10 {}
T {VSS} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDDC dir=inout}
L 4 -120 10 -100 10 {}
T {VDDC} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=IFR dir=inout}
L 4 -120 30 -100 30 {}
T {IFR} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=ITEST dir=inout}
L 4 -120 50 -100 50 {}
T {ITEST} -95 44 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} -60 74 0 0 0.25 0.25 {}
