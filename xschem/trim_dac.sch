v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac.sch} 0 -260 0 0 0.4 0.4 {}
T {4-bit bias current DAC and bias outputs} 0 -220 0 0 0.3 0.3 {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} 140 -140 0 0 {name=p2 lab=VDD33}
C {iopin.sym} 280 -140 0 0 {name=p3 lab=VSS}
C {iopin.sym} 420 -140 0 0 {name=p4 lab=IREF}
C {iopin.sym} 560 -140 0 0 {name=p5 lab=TRIM3}
C {iopin.sym} 700 -140 0 0 {name=p6 lab=TRIM2}
C {iopin.sym} 840 -140 0 0 {name=p7 lab=TRIM1}
C {iopin.sym} 980 -140 0 0 {name=p8 lab=TRIM0}
C {iopin.sym} 1120 -140 0 0 {name=p9 lab=IBR}
C {iopin.sym} 1260 -140 0 0 {name=p10 lab=VBN}
C {iopin.sym} 1400 -140 0 0 {name=p11 lab=IFR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=4u w=20u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A0}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M0: 40 units, so IREF gives 0.25 uA of each unit's 0.84 uA at 27 C} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MB l=4u w=11u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=AB}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=IREF}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
T {MB: base of 22 units, so a code step is 1/30 of code 8} 400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=A1}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=IREF}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {M1: leg of 1 unit} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M2 l=4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=A2}
C {lab_pin.sym} 1060 0 0 1 {name=l14 lab=IREF}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
T {M2: leg of 2 units} 1120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4 l=4u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=A4}
C {lab_pin.sym} 1420 0 0 1 {name=l18 lab=IREF}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VSS}
T {M4: leg of 4 units} 1480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M8 l=4u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=A8}
C {lab_pin.sym} 1780 0 0 1 {name=l22 lab=IREF}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
T {M8: leg of 8 units} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MF l=4u w=20u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l29 lab=PF}
C {lab_pin.sym} 2500 0 0 1 {name=l30 lab=IREF}
C {lab_pin.sym} 2540 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2540 0 0 0 {name=l32 lab=VSS}
T {MF: 40 units as M0, 10 uA into the PMOS mirror} 2560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MS0 l=0.13u w=6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=B0}
C {lab_pin.sym} -20 220 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 250 0 0 {name=l35 lab=A0}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=VSS}
T {MS0: always on, as the leg switches} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 220 0 0 {name=MSB l=0.13u w=11u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l37 lab=BB}
C {lab_pin.sym} 340 220 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 380 250 0 0 {name=l39 lab=AB}
C {lab_pin.sym} 380 220 0 0 {name=l40 lab=VSS}
T {MSB: always on, as the leg switches} 400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l41 lab=B1}
C {lab_pin.sym} 700 220 0 1 {name=l42 lab=TRIM0}
C {lab_pin.sym} 740 250 0 0 {name=l43 lab=A1}
C {lab_pin.sym} 740 220 0 0 {name=l44 lab=VSS}
T {MS1: switch, 0.5 um per unit} 760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 220 0 0 {name=MS2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l45 lab=B2}
C {lab_pin.sym} 1060 220 0 1 {name=l46 lab=TRIM1}
C {lab_pin.sym} 1100 250 0 0 {name=l47 lab=A2}
C {lab_pin.sym} 1100 220 0 0 {name=l48 lab=VSS}
T {MS2: switch, 0.5 um per unit} 1120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 220 0 0 {name=MS4 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 0 {name=l49 lab=B4}
C {lab_pin.sym} 1420 220 0 1 {name=l50 lab=TRIM2}
C {lab_pin.sym} 1460 250 0 0 {name=l51 lab=A4}
C {lab_pin.sym} 1460 220 0 0 {name=l52 lab=VSS}
T {MS4: switch, 0.5 um per unit} 1480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MS8 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l53 lab=B8}
C {lab_pin.sym} 1780 220 0 1 {name=l54 lab=TRIM3}
C {lab_pin.sym} 1820 250 0 0 {name=l55 lab=A8}
C {lab_pin.sym} 1820 220 0 0 {name=l56 lab=VSS}
T {MS8: switch, 0.5 um per unit} 1840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 220 0 0 {name=MPF l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 250 0 0 {name=l61 lab=PF}
C {lab_pin.sym} 2500 220 0 1 {name=l62 lab=PF}
C {lab_pin.sym} 2540 190 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2540 220 0 0 {name=l64 lab=VDD}
T {MPF: mirror diode, 10 uA} 2560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MC0 l=0.5u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l65 lab=IREF}
C {lab_pin.sym} -20 440 0 1 {name=l66 lab=VCASC}
C {lab_pin.sym} 20 470 0 0 {name=l67 lab=B0}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=VSS}
T {MC0: cascode, 1 um per unit} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 440 0 0 {name=MCB l=0.5u w=22u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l69 lab=SUM}
C {lab_pin.sym} 340 440 0 1 {name=l70 lab=VCASC}
C {lab_pin.sym} 380 470 0 0 {name=l71 lab=BB}
C {lab_pin.sym} 380 440 0 0 {name=l72 lab=VSS}
T {MCB: cascode, 1 um per unit} 400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MC1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l73 lab=SUM}
C {lab_pin.sym} 700 440 0 1 {name=l74 lab=VCASC}
C {lab_pin.sym} 740 470 0 0 {name=l75 lab=B1}
C {lab_pin.sym} 740 440 0 0 {name=l76 lab=VSS}
T {MC1: cascode, 1 um per unit} 760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 440 0 0 {name=MC2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 0 {name=l77 lab=SUM}
C {lab_pin.sym} 1060 440 0 1 {name=l78 lab=VCASC}
C {lab_pin.sym} 1100 470 0 0 {name=l79 lab=B2}
C {lab_pin.sym} 1100 440 0 0 {name=l80 lab=VSS}
T {MC2: cascode, 1 um per unit} 1120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 440 0 0 {name=MC4 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 0 {name=l81 lab=SUM}
C {lab_pin.sym} 1420 440 0 1 {name=l82 lab=VCASC}
C {lab_pin.sym} 1460 470 0 0 {name=l83 lab=B4}
C {lab_pin.sym} 1460 440 0 0 {name=l84 lab=VSS}
T {MC4: cascode, 1 um per unit} 1480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=MC8 l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l85 lab=SUM}
C {lab_pin.sym} 1780 440 0 1 {name=l86 lab=VCASC}
C {lab_pin.sym} 1820 470 0 0 {name=l87 lab=B8}
C {lab_pin.sym} 1820 440 0 0 {name=l88 lab=VSS}
T {MC8: cascode, 1 um per unit} 1840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 440 0 0 {name=MPV l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 470 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 2500 440 0 1 {name=l94 lab=PF}
C {lab_pin.sym} 2540 410 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2540 440 0 0 {name=l96 lab=VDD}
T {MPV: 10 uA into the VBN diode} 2560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=VCASC}
C {lab_pin.sym} -20 660 0 1 {name=l98 lab=PF}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 660 0 0 {name=l100 lab=VDD}
T {MPC: 2.5 uA for the cascode bias} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 660 0 0 {name=MNC l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l101 lab=VCASC}
C {lab_pin.sym} 340 660 0 1 {name=l102 lab=VCASC}
C {lab_pin.sym} 380 690 0 0 {name=l103 lab=RC}
C {lab_pin.sym} 380 660 0 0 {name=l104 lab=VSS}
T {MNC: cascode density} 400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 660 0 0 {name=RC w=0.5e-6 l=12e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 630 0 0 {name=l105 lab=RC}
C {lab_pin.sym} 720 690 0 0 {name=l106 lab=VSS}
T {RC: unit drains near 0.12 V at tt} 760 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 0 {name=MH l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l107 lab=PD}
C {lab_pin.sym} 1060 660 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 1100 690 0 0 {name=l109 lab=SUM}
C {lab_pin.sym} 1100 660 0 0 {name=l110 lab=VSS}
T {MH: wide, keeps SUM above 0.3 V} 1120 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 660 0 0 {name=MP1 l=3u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 0 {name=l111 lab=PD}
C {lab_pin.sym} 1420 660 0 1 {name=l112 lab=PD}
C {lab_pin.sym} 1460 630 0 0 {name=l113 lab=VDD33}
C {lab_pin.sym} 1460 660 0 0 {name=l114 lab=VDD33}
T {MP1: long L, IBR flat over its range} 1480 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 660 0 0 {name=MP2 l=3u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l115 lab=IBR}
C {lab_pin.sym} 1780 660 0 1 {name=l116 lab=PD}
C {lab_pin.sym} 1820 630 0 0 {name=l117 lab=VDD33}
C {lab_pin.sym} 1820 660 0 0 {name=l118 lab=VDD33}
T {MP2: copies IDAC 1:1} 1840 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 660 0 0 {name=MP3 l=3u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 690 0 0 {name=l119 lab=IFR}
C {lab_pin.sym} 2140 660 0 1 {name=l120 lab=PD}
C {lab_pin.sym} 2180 630 0 0 {name=l121 lab=VDD33}
C {lab_pin.sym} 2180 660 0 0 {name=l122 lab=VDD33}
T {MP3: one MP1 finger, half of IDAC for the filter replica} 2200 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 660 0 0 {name=MNV l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 630 0 0 {name=l123 lab=VBN}
C {lab_pin.sym} 2500 660 0 1 {name=l124 lab=VBN}
C {lab_pin.sym} 2540 690 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2540 660 0 0 {name=l126 lab=VSS}
T {MNV: unit copied by the consumers} 2560 600 0 0 0.2 0.2 {}
T {The cascode bias has no path of its own at power-up. MF and its PMOS mirror carry no cascode, so they start it.} 0 920 0 0 0.2 0.2 {}
T {Temperature term: a beta multiplier on RP, copied by legs beside the IREF legs, so the code scales both} 0 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNA l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=lMNAd lab=NA}
C {lab_pin.sym} -20 1100 0 1 {name=lMNAg lab=NA}
C {lab_pin.sym} 20 1130 0 0 {name=lMNAs lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=lMNAb lab=VSS}
T {MNA: W/L of 1 near moderate inversion, where the current barely depends on the MOS corner, 64 um2 for matching} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=MNB l=8u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=lMNBd lab=CB}
C {lab_pin.sym} 340 1100 0 1 {name=lMNBg lab=NA}
C {lab_pin.sym} 380 1130 0 0 {name=lMNBs lab=RS}
C {lab_pin.sym} 380 1100 0 0 {name=lMNBb lab=VSS}
T {MNB: eight MNA units} 400 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1100 0 0 {name=RP w=1e-6 l=153.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1070 0 0 {name=lRPa lab=RS}
C {lab_pin.sym} 720 1130 0 0 {name=lRPb lab=VSS}
T {RP: rppd, the flattest resistor of the kit, 92 mV at 27 C} 760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1100 0 0 {name=MPA l=8u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1130 0 0 {name=lMPAd lab=NA}
C {lab_pin.sym} 1060 1100 0 1 {name=lMPAg lab=PB}
C {lab_pin.sym} 1100 1070 0 0 {name=lMPAs lab=VDD}
C {lab_pin.sym} 1100 1100 0 0 {name=lMPAb lab=VDD}
T {MPA: 8 by 8 um, its mismatch moves the loop current} 1120 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1100 0 0 {name=MPB l=8u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1130 0 0 {name=lMPBd lab=PB}
C {lab_pin.sym} 1420 1100 0 1 {name=lMPBg lab=PB}
C {lab_pin.sym} 1460 1070 0 0 {name=lMPBs lab=VDD}
C {lab_pin.sym} 1460 1100 0 0 {name=lMPBb lab=VDD}
T {MPB: loop diode} 1480 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MPO l=8u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=lMPOd lab=PN}
C {lab_pin.sym} 1780 1100 0 1 {name=lMPOg lab=PB}
C {lab_pin.sym} 1820 1070 0 0 {name=lMPOs lab=VDD}
C {lab_pin.sym} 1820 1100 0 0 {name=lMPOb lab=VDD}
T {MPO: copies the loop current into MD0} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MD0 l=4u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=lMD0d lab=AD}
C {lab_pin.sym} -20 1320 0 1 {name=lMD0g lab=PN}
C {lab_pin.sym} 20 1350 0 0 {name=lMD0s lab=VSS}
C {lab_pin.sym} 20 1320 0 0 {name=lMD0b lab=VSS}
T {MD0: 4 units, takes the loop current, 0.59 uA a unit at 27 C} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1320 0 0 {name=MSD0 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1290 0 0 {name=lMSD0d lab=BD}
C {lab_pin.sym} 340 1320 0 1 {name=lMSD0g lab=VDD}
C {lab_pin.sym} 380 1350 0 0 {name=lMSD0s lab=AD}
C {lab_pin.sym} 380 1320 0 0 {name=lMSD0b lab=VSS}
T {MSD0: always on, as the leg switches} 400 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1320 0 0 {name=MCD0 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=lMCD0d lab=PN}
C {lab_pin.sym} 700 1320 0 1 {name=lMCD0g lab=VCASC}
C {lab_pin.sym} 740 1350 0 0 {name=lMCD0s lab=BD}
C {lab_pin.sym} 740 1320 0 0 {name=lMCD0b lab=VSS}
T {MCD0: cascode, 1 um per unit} 760 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MDB l=4u w=11u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=lMDBd lab=AB}
C {lab_pin.sym} -20 1540 0 1 {name=lMDBg lab=PN}
C {lab_pin.sym} 20 1570 0 0 {name=lMDBs lab=VSS}
C {lab_pin.sym} 20 1540 0 0 {name=lMDBb lab=VSS}
T {MDB: base of 22 units} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1540 0 0 {name=MD1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1510 0 0 {name=lMD1d lab=A1}
C {lab_pin.sym} 340 1540 0 1 {name=lMD1g lab=PN}
C {lab_pin.sym} 380 1570 0 0 {name=lMD1s lab=VSS}
C {lab_pin.sym} 380 1540 0 0 {name=lMD1b lab=VSS}
T {MD1: leg of 1 unit} 400 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1540 0 0 {name=MD2 l=4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 0 {name=lMD2d lab=A2}
C {lab_pin.sym} 700 1540 0 1 {name=lMD2g lab=PN}
C {lab_pin.sym} 740 1570 0 0 {name=lMD2s lab=VSS}
C {lab_pin.sym} 740 1540 0 0 {name=lMD2b lab=VSS}
T {MD2: leg of 2 units} 760 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1540 0 0 {name=MD4 l=4u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 0 {name=lMD4d lab=A4}
C {lab_pin.sym} 1060 1540 0 1 {name=lMD4g lab=PN}
C {lab_pin.sym} 1100 1570 0 0 {name=lMD4s lab=VSS}
C {lab_pin.sym} 1100 1540 0 0 {name=lMD4b lab=VSS}
T {MD4: leg of 4 units} 1120 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1540 0 0 {name=MD8 l=4u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 0 {name=lMD8d lab=A8}
C {lab_pin.sym} 1420 1540 0 1 {name=lMD8g lab=PN}
C {lab_pin.sym} 1460 1570 0 0 {name=lMD8s lab=VSS}
C {lab_pin.sym} 1460 1540 0 0 {name=lMD8b lab=VSS}
T {MD8: leg of 8 units} 1480 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MSU l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=lMSUd lab=SU}
C {lab_pin.sym} -20 1760 0 1 {name=lMSUg lab=VSS}
C {lab_pin.sym} 20 1730 0 0 {name=lMSUs lab=VDD}
C {lab_pin.sym} 20 1760 0 0 {name=lMSUb lab=VDD}
T {MSU: weak pull-up of the start-up node} 40 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1760 0 0 {name=MSN l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1730 0 0 {name=lMSNd lab=SU}
C {lab_pin.sym} 340 1760 0 1 {name=lMSNg lab=NA}
C {lab_pin.sym} 380 1790 0 0 {name=lMSNs lab=VSS}
C {lab_pin.sym} 380 1760 0 0 {name=lMSNb lab=VSS}
T {MSN: pulls SU down once the loop runs} 400 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1760 0 0 {name=MSK l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 0 {name=lMSKd lab=PB}
C {lab_pin.sym} 700 1760 0 1 {name=lMSKg lab=SU}
C {lab_pin.sym} 740 1790 0 0 {name=lMSKs lab=VSS}
C {lab_pin.sym} 740 1760 0 0 {name=lMSKb lab=VSS}
T {MSK: start-up kick into the loop} 760 1700 0 0 0.2 0.2 {}
T {The beta multiplier can rest at zero current. MSK then pulls PB down until MNA conducts and MSN turns it off.} 0 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1100 0 0 {name=MNK l=1u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1070 0 0 {name=lMNKd lab=PB}
C {lab_pin.sym} 2140 1100 0 1 {name=lMNKg lab=PN}
C {lab_pin.sym} 2180 1130 0 0 {name=lMNKs lab=CB}
C {lab_pin.sym} 2180 1100 0 0 {name=lMNKb lab=VSS}
T {MNK: holds MNB's drain near MNA's; without it the pair's output conductance moved the current 4 % over the VDD range} 2200 1040 0 0 0.2 0.2 {}
