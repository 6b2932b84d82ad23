v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cg_replica.sch} 0 -300 0 0 0.4 0.4 {}
T {diode replica of one core half, 1/16 scale} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=VB1}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1R l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VB1}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=VB1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=XR}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M1R: 3 of the 48 core fingers of 2 um} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2R l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=XR}
C {lab_pin.sym} -20 200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=TR1}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=XR}
T {M2R: 6 of the 96 core fingers, gate at ground like the core} 50 180 0 0 0.2 0.2 {}
T {RTR: 16 core RT units in series, 9.6 kohm} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RTR1 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l12 lab=TR1}
C {lab_pin.sym} 300 430 0 0 {name=l13 lab=TR2}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RTR2 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l14 lab=TR2}
C {lab_pin.sym} 400 430 0 0 {name=l15 lab=TR3}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RTR3 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l16 lab=TR3}
C {lab_pin.sym} 500 430 0 0 {name=l17 lab=TR4}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RTR4 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l18 lab=TR4}
C {lab_pin.sym} 600 430 0 0 {name=l19 lab=TR5}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RTR5 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l20 lab=TR5}
C {lab_pin.sym} 700 430 0 0 {name=l21 lab=TR6}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RTR6 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l22 lab=TR6}
C {lab_pin.sym} 800 430 0 0 {name=l23 lab=TR7}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RTR7 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l24 lab=TR7}
C {lab_pin.sym} 900 430 0 0 {name=l25 lab=TR8}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RTR8 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l26 lab=TR8}
C {lab_pin.sym} 1000 430 0 0 {name=l27 lab=TR9}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=RTR9 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l28 lab=TR9}
C {lab_pin.sym} 1100 430 0 0 {name=l29 lab=TR10}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RTR10 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l30 lab=TR10}
C {lab_pin.sym} 1200 430 0 0 {name=l31 lab=TR11}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RTR11 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l32 lab=TR11}
C {lab_pin.sym} 1300 430 0 0 {name=l33 lab=TR12}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RTR12 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l34 lab=TR12}
C {lab_pin.sym} 1400 430 0 0 {name=l35 lab=TR13}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RTR13 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l36 lab=TR13}
C {lab_pin.sym} 1500 430 0 0 {name=l37 lab=TR14}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RTR14 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l38 lab=TR14}
C {lab_pin.sym} 1600 430 0 0 {name=l39 lab=TR15}
C {sg13g2_pr/rppd.sym} 1700 400 0 0 {name=RTR15 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 370 0 0 {name=l40 lab=TR15}
C {lab_pin.sym} 1700 430 0 0 {name=l41 lab=TR16}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RTR16 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l42 lab=TR16}
C {lab_pin.sym} 1800 430 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CVB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l50 lab=VB1}
C {lab_pin.sym} 0 630 0 0 {name=l51 lab=VSS}
T {CVB: 1.9 pF holds VB1 against the gate kickback through RB} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CWVB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l52 lab=VB1}
C {lab_pin.sym} 300 630 0 0 {name=l53 lab=VSS}
T {VB1 route to both halves} 340 580 0 0 0.2 0.2 {}
