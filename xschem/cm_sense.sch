v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_sense.sch} 0 -800 0 0 0.4 0.4 {}
T {Output common-mode average and reference divider} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 140 -600 0 0 {name=p2 lab=VSS}
C {iopin.sym} 280 -600 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 420 -600 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 560 -600 0 0 {name=p5 lab=VCM}
C {iopin.sym} 700 -600 0 0 {name=p6 lab=VREF}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VCM}
T {R1: 24 kohm unit, light on the 1 kohm load} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=VCM}
T {R2: matches R1} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=VT1}
T {R3: same unit} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=VT1}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=VREF}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R5 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l9 lab=VREF}
C {lab_pin.sym} 400 330 0 0 {name=l10 lab=VB1}
T {R5: 5 over 7 of VDD sets the output common mode} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R6 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l11 lab=VB1}
C {lab_pin.sym} 600 330 0 0 {name=l12 lab=VB2}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R7 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l13 lab=VB2}
C {lab_pin.sym} 800 330 0 0 {name=l14 lab=VB3}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R8 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l15 lab=VB3}
C {lab_pin.sym} 1000 330 0 0 {name=l16 lab=VB4}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R9 w=0.5e-6 l=46e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l17 lab=VB4}
C {lab_pin.sym} 1200 330 0 0 {name=l18 lab=VSS}
