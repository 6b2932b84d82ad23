v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
L 4 -120 -100 -100 -100 {}
T {VDD} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD33 dir=inout}
L 4 -120 -80 -100 -80 {}
T {VDD33} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
T {VSS} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IREF dir=inout}
L 4 -120 -40 -100 -40 {}
T {IREF} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRIM3 dir=inout}
L 4 -120 -20 -100 -20 {}
T {TRIM3} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM2 dir=inout}
L 4 -120 0 -100 0 {}
T {TRIM2} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM1 dir=inout}
L 4 -120 20 -100 20 {}
T {TRIM1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM0 dir=inout}
L 4 -120 40 -100 40 {}
T {TRIM0} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IBR dir=inout}
L 4 -120 60 -100 60 {}
T {IBR} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VBN dir=inout}
L 4 -120 80 -100 80 {}
T {VBN} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=IFR dir=inout}
L 4 -120 100 -100 100 {}
T {IFR} -95 94 0 0 0.2 0.2 {}
T {@symname} -60 -140 0 0 0.25 0.25 {}
T {@name} -60 124 0 0 0.25 0.25 {}
