v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_xcap.sch} 0 -300 0 0 0.4 0.4 {}
T {cross-coupled boost capacitors, matched quad} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=INP}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=INN}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=G2P}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=G2N}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=TP}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=TN}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=G1P}
C {iopin.sym} 840 -180 0 0 {name=p8 lab=G1N}
C {iopin.sym} 960 -180 0 0 {name=p9 lab=VSS}
T {passive boost CC} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=G2N}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=G2P}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=INN}
T {CC: 1.95 pF against about 0.2 pF of Cgs2, so A near 0.9} 240 -20 0 0 0.2 0.2 {}
T {Top plate on the M2 gate: the bottom-plate parasitic lands on the pad node.} 240 10 0 0 0.2 0.2 {}
T {active boost CAC} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CACP model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=TP}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=G1N}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CACN model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l7 lab=TN}
C {lab_pin.sym} 200 230 0 0 {name=l8 lab=G1P}
T {CAC: 0.86 pF against about 0.1 pF at the M1 gate, so 0.9 of T reaches it, 6 MHz high-pass with RB} 240 180 0 0 0.2 0.2 {}
T {Bottom-plate parasitics come from the extracted layout.} 600 -80 0 0 0.2 0.2 {}
