v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cg_replica.sch} 0 -300 0 0 0.4 0.4 {}
T {servo replica of one core half, 1/8 scale, making VB1} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=VB1}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=VDD}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=VBN}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=SERVO}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=FOLLOWER}
T {replica half: the core half's devices at 1/8, drain load included} 0 -80 0 0 0.3 0.3 {}
T {R1R: 7 R1 units, not 8, because VDD sits below VDDC; M1R then sits within 30 mV of the core's Vds} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 40 0 0 {name=R1R1 w=2e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 10 0 0 {name=l1001 lab=VDD}
C {lab_pin.sym} 300 70 0 0 {name=l1002 lab=RA1}
C {sg13g2_pr/rppd.sym} 400 40 0 0 {name=R1R2 w=2e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 10 0 0 {name=l1003 lab=RA1}
C {lab_pin.sym} 400 70 0 0 {name=l1004 lab=RA2}
C {sg13g2_pr/rppd.sym} 500 40 0 0 {name=R1R3 w=2e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 10 0 0 {name=l1005 lab=RA2}
C {lab_pin.sym} 500 70 0 0 {name=l1006 lab=RA3}
C {sg13g2_pr/rppd.sym} 600 40 0 0 {name=R1R4 w=2e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 10 0 0 {name=l1007 lab=RA3}
C {lab_pin.sym} 600 70 0 0 {name=l1008 lab=RA4}
C {sg13g2_pr/rppd.sym} 700 40 0 0 {name=R1R5 w=2e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 10 0 0 {name=l1009 lab=RA4}
C {lab_pin.sym} 700 70 0 0 {name=l1010 lab=RA5}
C {sg13g2_pr/rppd.sym} 800 40 0 0 {name=R1R6 w=2e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 10 0 0 {name=l1011 lab=RA5}
C {lab_pin.sym} 800 70 0 0 {name=l1012 lab=RA6}
C {sg13g2_pr/rppd.sym} 900 40 0 0 {name=R1R7 w=2e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 10 0 0 {name=l1013 lab=RA6}
C {lab_pin.sym} 900 70 0 0 {name=l1014 lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1R l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=D}
C {lab_pin.sym} -20 200 0 1 {name=l30 lab=VB1}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=XR}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=VSS}
T {M1R: 4 of the 32 core fingers of 2 um} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M2R l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=XR}
C {lab_pin.sym} -20 400 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=TR1}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=XR}
T {M2R: 12 of the 96 core fingers, gate at ground like the core} 50 380 0 0 0.2 0.2 {}
T {RTR: 8 core RT units in series, 4.8 kohm} 300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RTR1 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l1015 lab=TR1}
C {lab_pin.sym} 300 630 0 0 {name=l1016 lab=TB1}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RTR2 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l1017 lab=TB1}
C {lab_pin.sym} 400 630 0 0 {name=l1018 lab=TB2}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=RTR3 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l1019 lab=TB2}
C {lab_pin.sym} 500 630 0 0 {name=l1020 lab=TB3}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RTR4 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l1021 lab=TB3}
C {lab_pin.sym} 600 630 0 0 {name=l1022 lab=TB4}
C {sg13g2_pr/rppd.sym} 700 600 0 0 {name=RTR5 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 570 0 0 {name=l1023 lab=TB4}
C {lab_pin.sym} 700 630 0 0 {name=l1024 lab=TB5}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RTR6 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l1025 lab=TB5}
C {lab_pin.sym} 800 630 0 0 {name=l1026 lab=TB6}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RTR7 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l1027 lab=TB6}
C {lab_pin.sym} 900 630 0 0 {name=l1028 lab=TB7}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RTR8 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l1029 lab=TB7}
C {lab_pin.sym} 1000 630 0 0 {name=l1030 lab=VSS}
T {reference and servo} 0 780 0 0 0.3 0.3 {}
T {RREF: 15 RT units; IBR across it sets the replica current to 15/8 of IBR} 300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=RREF1 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l69 lab=REF}
C {lab_pin.sym} 300 930 0 0 {name=l70 lab=RF1}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RREF2 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l71 lab=RF1}
C {lab_pin.sym} 400 930 0 0 {name=l72 lab=RF2}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=RREF3 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 0 {name=l73 lab=RF2}
C {lab_pin.sym} 500 930 0 0 {name=l74 lab=RF3}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RREF4 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l75 lab=RF3}
C {lab_pin.sym} 600 930 0 0 {name=l76 lab=RF4}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=RREF5 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 870 0 0 {name=l77 lab=RF4}
C {lab_pin.sym} 700 930 0 0 {name=l78 lab=RF5}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RREF6 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l79 lab=RF5}
C {lab_pin.sym} 800 930 0 0 {name=l80 lab=RF6}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=RREF7 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 0 {name=l81 lab=RF6}
C {lab_pin.sym} 900 930 0 0 {name=l82 lab=RF7}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RREF8 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l83 lab=RF7}
C {lab_pin.sym} 1000 930 0 0 {name=l84 lab=RF8}
C {sg13g2_pr/rppd.sym} 1100 900 0 0 {name=RREF9 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 870 0 0 {name=l85 lab=RF8}
C {lab_pin.sym} 1100 930 0 0 {name=l86 lab=RF9}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RREF10 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l87 lab=RF9}
C {lab_pin.sym} 1200 930 0 0 {name=l88 lab=RF10}
C {sg13g2_pr/rppd.sym} 1300 900 0 0 {name=RREF11 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 870 0 0 {name=l89 lab=RF10}
C {lab_pin.sym} 1300 930 0 0 {name=l90 lab=RF11}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=RREF12 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l91 lab=RF11}
C {lab_pin.sym} 1400 930 0 0 {name=l92 lab=RF12}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=RREF13 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l93 lab=RF12}
C {lab_pin.sym} 1500 930 0 0 {name=l94 lab=RF13}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RREF14 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l95 lab=RF13}
C {lab_pin.sym} 1600 930 0 0 {name=l96 lab=RF14}
C {sg13g2_pr/rppd.sym} 1700 900 0 0 {name=RREF15 w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 870 0 0 {name=l97 lab=RF14}
C {lab_pin.sym} 1700 930 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MS l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=VB1}
C {lab_pin.sym} -20 1100 0 1 {name=l100 lab=FOLLOWER}
C {lab_pin.sym} 20 1130 0 0 {name=l101 lab=REF}
C {lab_pin.sym} 20 1100 0 0 {name=l102 lab=VB1}
T {MS: follower from FOLLOWER to VB1, passes IBR into RREF, own well at VB1} 50 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l103 lab=PB}
C {lab_pin.sym} -20 1300 0 1 {name=l104 lab=VBN}
C {lab_pin.sym} 20 1330 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l106 lab=VSS}
T {MNB: one VBN unit, 10 uA} 50 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MPB l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 380 1300 0 1 {name=l108 lab=PB}
C {lab_pin.sym} 420 1330 0 0 {name=l109 lab=PB}
C {lab_pin.sym} 420 1300 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MPT l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 780 1300 0 1 {name=l112 lab=PB}
C {lab_pin.sym} 820 1330 0 0 {name=l113 lab=S}
C {lab_pin.sym} 820 1300 0 0 {name=l114 lab=VDD}
T {MPT: tail 10 uA, wide for room at ss_cold} 850 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPA l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l115 lab=S}
C {lab_pin.sym} 380 1500 0 1 {name=l116 lab=REF}
C {lab_pin.sym} 420 1530 0 0 {name=l117 lab=NA}
C {lab_pin.sym} 420 1500 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPI l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l119 lab=S}
C {lab_pin.sym} 780 1500 0 1 {name=l120 lab=TR1}
C {lab_pin.sym} 820 1530 0 0 {name=l121 lab=SERVO}
C {lab_pin.sym} 820 1500 0 0 {name=l122 lab=VDD}
T {MPA, MPI: PMOS pair, inputs near 0.23 V, SERVO rises when TR1 falls below REF} 850 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MNA l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l123 lab=NA}
C {lab_pin.sym} 380 1700 0 1 {name=l124 lab=NA}
C {lab_pin.sym} 420 1730 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 420 1700 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MNI l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l127 lab=SERVO}
C {lab_pin.sym} 780 1700 0 1 {name=l128 lab=NA}
C {lab_pin.sym} 820 1730 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 820 1700 0 0 {name=l130 lab=VSS}
T {MNA, MNI: long L for gain; offset under 4 mV at every corner, 1.5 % of the current} 850 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l131 lab=SERVO}
C {lab_pin.sym} 1200 1530 0 0 {name=l132 lab=VSS}
T {CC: 1 pF, dominant pole at SERVO} 1240 1480 0 0 0.2 0.2 {}
T {SERVO and FOLLOWER are joined in the assembly, so the loop testbench can break the loop there} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=CVB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l133 lab=VB1}
C {lab_pin.sym} 0 1930 0 0 {name=l134 lab=VSS}
T {CVB: 1.9 pF holds VB1 against the gate kickback through RB} 40 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1900 0 0 {name=CWVB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1870 0 0 {name=l135 lab=VB1}
C {lab_pin.sym} 300 1930 0 0 {name=l136 lab=VSS}
T {VB1 route to both halves} 340 1880 0 0 0.2 0.2 {}
