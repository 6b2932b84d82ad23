v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_step.sch} 0 -800 0 0 0.4 0.4 {}
T {Switched R parallel C shunt across the core outputs} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 140 -600 0 0 {name=p2 lab=VSS}
C {iopin.sym} 280 -600 0 0 {name=p3 lab=GSTEP}
C {iopin.sym} 420 -600 0 0 {name=p4 lab=COP}
C {iopin.sym} 560 -600 0 0 {name=p5 lab=CON}
T {shunt halves} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RSP w=2e-6 l=4.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=COP}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=MP}
T {RSP: 560 ohm, with the switch 630 ohm a side, 1.26 kohm across} 40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CSP model=cap_cmim w=14.7e-6 l=14.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l4 lab=COP}
C {lab_pin.sym} 300 -270 0 0 {name=l5 lab=MP}
T {CSP: 324 fF, so RSP CSP matches R1 on the core output} 340 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSN w=2e-6 l=4.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l6 lab=CON}
C {lab_pin.sym} 0 30 0 0 {name=l7 lab=MN}
T {RSN: matches RSP} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSN model=cap_cmim w=14.7e-6 l=14.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=CON}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=MN}
T {CSN: matches CSP} 340 -70 0 0 0.2 0.2 {}
T {switch at the differential midpoint} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MS l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=MP}
C {lab_pin.sym} -20 300 0 1 {name=l12 lab=GB}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=MN}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=VDD}
T {MS: PMOS, because the midpoint sits near 0.75 V, gate at VSS when on} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPI l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 380 300 0 1 {name=l16 lab=GSTEP}
C {lab_pin.sym} 420 330 0 0 {name=l17 lab=GB}
C {lab_pin.sym} 420 300 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNI l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l19 lab=GB}
C {lab_pin.sym} 380 500 0 1 {name=l20 lab=GSTEP}
C {lab_pin.sym} 420 530 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l22 lab=VSS}
T {MPI MNI: inverter, GSTEP high pulls the switch gate low} 440 430 0 0 0.2 0.2 {}
