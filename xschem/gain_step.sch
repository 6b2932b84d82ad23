v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_step.sch} 0 -800 0 0 0.4 0.4 {}
T {Switched shunt on the core outputs, input re-centring} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD33}
C {iopin.sym} 140 -600 0 0 {name=p2 lab=VDD}
C {iopin.sym} 280 -600 0 0 {name=p3 lab=VSS}
C {iopin.sym} 420 -600 0 0 {name=p4 lab=GSTEP}
C {iopin.sym} 560 -600 0 0 {name=p5 lab=COP}
C {iopin.sym} 700 -600 0 0 {name=p6 lab=CON}
C {iopin.sym} 840 -600 0 0 {name=p7 lab=TP}
C {iopin.sym} 980 -600 0 0 {name=p8 lab=TN}
T {output shunt} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MSP l=0.45u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=COP}
C {lab_pin.sym} -20 -300 0 1 {name=l2 lab=SWG}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=AP}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSS}
T {MSP: 10 um, 200 ohm on and 4 fF off at tt; a narrower switch drops the ss_hot step toward 6 dB} 40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=MSN l=0.45u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l5 lab=CON}
C {lab_pin.sym} 680 -300 0 1 {name=l6 lab=SWG}
C {lab_pin.sym} 720 -270 0 0 {name=l7 lab=AN}
C {lab_pin.sym} 720 -300 0 0 {name=l8 lab=VSS}
T {MSN: matches MSP} 740 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RSP w=2e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=AP}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=MID}
T {RSP: 550 ohm, 1.5 kohm across with both switches at tt} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSP model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=AP}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=MID}
T {CSP: 0.39 pF, so RSP CSP is near R1's time constant; bottom plate on MID, a virtual ground} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RSN w=2e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l13 lab=AN}
C {lab_pin.sym} 700 30 0 0 {name=l14 lab=MID}
T {RSN: matches RSP} 740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CSN model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=AN}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=MID}
T {CSN: matches CSP} 1040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 1380 0 0 1 {name=l18 lab=GB}
C {lab_pin.sym} 1420 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l20 lab=VSS}
T {MPD: holds the shunt at VSS in high gain, so no node floats} 1440 -70 0 0 0.2 0.2 {}
T {MSP and MSN need a 3.3 V gate: COP sits at 0.77 V (ss_hot) to 1.08 V (ff_cold).} 0 120 0 0 0.2 0.2 {}
T {Switches at the core outputs hide the plates and resistors in high gain.} 0 145 0 0 0.2 0.2 {}
T {level shifter} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MI1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 400 0 1 {name=l22 lab=GSTEP}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=GB}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MI2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l25 lab=GB}
C {lab_pin.sym} -20 560 0 1 {name=l26 lab=GSTEP}
C {lab_pin.sym} 20 590 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 560 0 0 {name=l28 lab=VSS}
T {MI1 MI2: inverter for the shifter and MPD} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MLP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=VDD33}
C {lab_pin.sym} 480 400 0 1 {name=l30 lab=SWG}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=SWB}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MLP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l33 lab=VDD33}
C {lab_pin.sym} 880 400 0 1 {name=l34 lab=SWB}
C {lab_pin.sym} 920 430 0 0 {name=l35 lab=SWG}
C {lab_pin.sym} 920 400 0 0 {name=l36 lab=VDD33}
T {MLP1 MLP2: weak pull-ups, so the pull-downs win} 940 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 560 0 0 {name=ML1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l37 lab=SWB}
C {lab_pin.sym} 480 560 0 1 {name=l38 lab=GSTEP}
C {lab_pin.sym} 520 590 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 560 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 560 0 0 {name=ML2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l41 lab=SWG}
C {lab_pin.sym} 880 560 0 1 {name=l42 lab=GB}
C {lab_pin.sym} 920 590 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 560 0 0 {name=l44 lab=VSS}
T {ML1 ML2: twice the width that flips at 1.14 V, -40 C with fast hv PMOS} 940 490 0 0 0.2 0.2 {}
T {input re-centring} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RTP w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l45 lab=TP}
C {lab_pin.sym} 0 910 0 0 {name=l46 lab=QP}
T {RTP: 455 ohm, 2 kohm across TP TN with MT, which lowers B so that Gin holds in low gain} 40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l47 lab=QP}
C {lab_pin.sym} 380 880 0 1 {name=l48 lab=GSTEP}
C {lab_pin.sym} 420 910 0 0 {name=l49 lab=QN}
C {lab_pin.sym} 420 880 0 0 {name=l50 lab=VSS}
T {MT: 1.1 kohm on, T sits near 0.2 V} 440 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 880 0 0 {name=RTN w=1e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 850 0 0 {name=l51 lab=TN}
C {lab_pin.sym} 800 910 0 0 {name=l52 lab=QN}
T {RTN: matches RTP} 840 810 0 0 0.2 0.2 {}
T {wire loads} 0 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1160 0 0 {name=CWOP model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 1130 0 0 {name=l53 lab=COP}
C {lab_pin.sym} 0 1190 0 0 {name=l54 lab=VSS}
T {CWOP: tap on the core output bus} 40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1160 0 0 {name=CWON model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 300 1130 0 0 {name=l55 lab=CON}
C {lab_pin.sym} 300 1190 0 0 {name=l56 lab=VSS}
T {CWON: tap on the core output bus} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1160 0 0 {name=CWAP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1130 0 0 {name=l57 lab=AP}
C {lab_pin.sym} 600 1190 0 0 {name=l58 lab=VSS}
T {CWAP: switch source and plate wiring} 640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1160 0 0 {name=CWAN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1130 0 0 {name=l59 lab=AN}
C {lab_pin.sym} 900 1190 0 0 {name=l60 lab=VSS}
T {CWAN: switch source and plate wiring} 940 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1160 0 0 {name=CWM model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1130 0 0 {name=l61 lab=MID}
C {lab_pin.sym} 1200 1190 0 0 {name=l62 lab=VSS}
T {CWM: both bottom plates} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1360 0 0 {name=CWTP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l63 lab=TP}
C {lab_pin.sym} 0 1390 0 0 {name=l64 lab=VSS}
T {CWTP: TP route from the core} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1360 0 0 {name=CWTN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1330 0 0 {name=l65 lab=TN}
C {lab_pin.sym} 300 1390 0 0 {name=l66 lab=VSS}
T {CWTN: TN route from the core} 340 1290 0 0 0.2 0.2 {}
