v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer.sch} 0 -800 0 0 0.4 0.4 {}
T {AC-coupled PMOS source followers into the mixer} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 140 -600 0 0 {name=p2 lab=VSS}
C {iopin.sym} 280 -600 0 0 {name=p3 lab=COP}
C {iopin.sym} 420 -600 0 0 {name=p4 lab=CON}
C {iopin.sym} 560 -600 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 700 -600 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 840 -600 0 0 {name=p7 lab=VCMFB}
C {iopin.sym} 980 -600 0 0 {name=p8 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=COP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
T {C1: 2 pF, top plate on the core output} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=CON}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=GN}
T {C2: matches C1} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=GP}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=VSS}
T {C3: C1 bottom plate and gate wire} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l7 lab=GN}
C {lab_pin.sym} 400 230 0 0 {name=l8 lab=VSS}
T {C4: C2 bottom plate and gate wire} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R1 w=1e-6 l=88e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=VLS}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=GP}
T {R1: 125 kohm, high-pass near 0.6 MHz with C1; 1 um wide for matching} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=R2 w=1e-6 l=88e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l11 lab=VLS}
C {lab_pin.sym} 400 430 0 0 {name=l12 lab=GN}
T {R2: matches R1} 440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 780 400 0 1 {name=l14 lab=VCMFB}
C {lab_pin.sym} 820 430 0 0 {name=l15 lab=VLS}
C {lab_pin.sym} 820 400 0 0 {name=l16 lab=VSS}
T {M8: level shift, its Vgs tracks the followers' Vsg} 840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l17 lab=VLS}
C {lab_pin.sym} 780 700 0 1 {name=l18 lab=VBN}
C {lab_pin.sym} 820 730 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 700 0 0 {name=l20 lab=VSS}
T {M9: VBN unit, 10 uA} 840 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M1A l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 20 730 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -20 700 0 1 {name=l23 lab=GP}
C {lab_pin.sym} 20 700 0 0 {name=l24 lab=OUTP}
T {M1A: one of four instances of 21 fingers; bulk at source; 168 um in all for matching, so supply ripple stays common mode} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M2A l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 420 730 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 380 700 0 1 {name=l27 lab=GN}
C {lab_pin.sym} 420 700 0 0 {name=l28 lab=OUTN}
T {M2A to M2D: match M1A to M1D} 440 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M3A l=0.25u w=57.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} -20 1000 0 1 {name=l31 lab=PB}
C {lab_pin.sym} 20 1000 0 0 {name=l32 lab=VDD}
T {M3A: one of five instances of 23 fingers of M5; the five carry the follower's 2.1 mA plus M10, 0.25 um for less drain capacitance to VDD} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M4A l=0.25u w=57.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 420 1030 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 380 1000 0 1 {name=l35 lab=PB}
C {lab_pin.sym} 420 1000 0 0 {name=l36 lab=VDD}
T {M4A to M4E: match M3A to M3E} 440 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M5 l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 820 1030 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 780 1000 0 1 {name=l39 lab=PB}
C {lab_pin.sym} 820 1000 0 0 {name=l40 lab=VDD}
T {M5: one finger of M3A} 840 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l41 lab=PB}
C {lab_pin.sym} 780 1300 0 1 {name=l42 lab=VBF}
C {lab_pin.sym} 820 1330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 1300 0 0 {name=l44 lab=VSS}
T {M6: VBN unit, 10 uA, gate on the filtered VBF} 840 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 1180 1300 0 1 {name=l46 lab=VBF}
C {lab_pin.sym} 1220 1330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 1300 0 0 {name=l48 lab=VSS}
T {M7: second unit, 20 uA into M5} 1240 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=C8 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1600 1030 0 0 {name=l61 lab=PB}
T {C8, C9: 14.8 pF hold the M3 and M4 gates to VDD against their Cgd, two caps under the single-cap area limit} 1640 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1000 0 0 {name=C9 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 2000 1030 0 0 {name=l63 lab=PB}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 0 1330 0 0 {name=l50 lab=VSS}
T {C6: M1 n-well and output wire} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1300 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 400 1330 0 0 {name=l52 lab=VSS}
T {C7: M2 n-well and output wire} 440 1230 0 0 0.2 0.2 {}
T {PMOS followers put the gate below the output, so the bias stays low enough for the OTA} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M10 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l64 lab=OUTP}
C {lab_pin.sym} -20 1600 0 1 {name=l65 lab=GC}
C {lab_pin.sym} 20 1630 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l67 lab=VSS}
T {M10: 16 VBN units, gm near the output conductance of M3} 40 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=M11 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l68 lab=OUTN}
C {lab_pin.sym} 380 1600 0 1 {name=l69 lab=GC}
C {lab_pin.sym} 420 1630 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l71 lab=VSS}
T {M11: matches M10} 440 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=C10 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 800 1630 0 0 {name=l73 lab=GC}
T {C10: 2 pF, carries VDD onto GC} 840 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1600 0 0 {name=R11 w=1e-6 l=176e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l74 lab=GB}
C {lab_pin.sym} 1200 1630 0 0 {name=l75 lab=GC}
T {R11: 250 kohm, GC corner near 0.3 MHz with C10} 1240 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 1600 0 0 {name=R10 w=1e-6 l=176e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l76 lab=VBN}
C {lab_pin.sym} 1600 1630 0 0 {name=l77 lab=GB}
T {R10: 250 kohm, with C11 keeps the ripple on GC off VBN} 1640 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=C11 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l78 lab=GB}
C {lab_pin.sym} 2000 1630 0 0 {name=l79 lab=VSS}
T {C11: 2 pF} 2040 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1900 0 0 {name=R12 w=1e-6 l=352e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1870 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 800 1930 0 0 {name=l81 lab=VBF}
T {R12: 500 kohm, VBF corner near 80 kHz} 840 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1900 0 0 {name=C12 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=l82 lab=VBF}
C {lab_pin.sym} 1200 1930 0 0 {name=l83 lab=VSS}
T {C12: 2 pF} 1240 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1900 0 0 {name=C13 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1870 0 0 {name=l84 lab=VBF}
C {lab_pin.sym} 1600 1930 0 0 {name=l85 lab=VSS}
T {C13: 2 pF} 1640 1830 0 0 0.2 0.2 {}
T {M10 and M11 sink a current that rises with VDD through GC, which cancels the ripple that M3's and M4's output conductance feeds into the outputs.} 0 2030 0 0 0.2 0.2 {}
T {VBN carries part of the VDD ripple, which moved PB through M6 and M7 below the C8, C9 corner, so their gates sit on VBF.} 0 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=M3B l=0.25u w=57.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 20 2330 0 0 {name=l87 lab=OUTP}
C {lab_pin.sym} -20 2300 0 1 {name=l88 lab=PB}
C {lab_pin.sym} 20 2300 0 0 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2300 0 0 {name=M3C l=0.25u w=57.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 420 2330 0 0 {name=l91 lab=OUTP}
C {lab_pin.sym} 380 2300 0 1 {name=l92 lab=PB}
C {lab_pin.sym} 420 2300 0 0 {name=l93 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2300 0 0 {name=M3D l=0.25u w=57.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2270 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 820 2330 0 0 {name=l95 lab=OUTP}
C {lab_pin.sym} 780 2300 0 1 {name=l96 lab=PB}
C {lab_pin.sym} 820 2300 0 0 {name=l97 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2300 0 0 {name=M3E l=0.25u w=57.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1220 2330 0 0 {name=l99 lab=OUTP}
C {lab_pin.sym} 1180 2300 0 1 {name=l100 lab=PB}
C {lab_pin.sym} 1220 2300 0 0 {name=l101 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M4B l=0.25u w=57.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 20 2630 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} -20 2600 0 1 {name=l104 lab=PB}
C {lab_pin.sym} 20 2600 0 0 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=M4C l=0.25u w=57.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 420 2630 0 0 {name=l107 lab=OUTN}
C {lab_pin.sym} 380 2600 0 1 {name=l108 lab=PB}
C {lab_pin.sym} 420 2600 0 0 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=M4D l=0.25u w=57.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 820 2630 0 0 {name=l111 lab=OUTN}
C {lab_pin.sym} 780 2600 0 1 {name=l112 lab=PB}
C {lab_pin.sym} 820 2600 0 0 {name=l113 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=M4E l=0.25u w=57.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1220 2630 0 0 {name=l115 lab=OUTN}
C {lab_pin.sym} 1180 2600 0 1 {name=l116 lab=PB}
C {lab_pin.sym} 1220 2600 0 0 {name=l117 lab=VDD}
T {Each of M3 and M4 is five instances, so the length mismatch of its fingers averages as it will in the interdigitated layout; one instance draws one length error for all its fingers.} 0 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=M1B l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 0 {name=l118 lab=OUTP}
C {lab_pin.sym} 20 2930 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} -20 2900 0 1 {name=l120 lab=GP}
C {lab_pin.sym} 20 2900 0 0 {name=l121 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2900 0 0 {name=M1C l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2870 0 0 {name=l122 lab=OUTP}
C {lab_pin.sym} 420 2930 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 380 2900 0 1 {name=l124 lab=GP}
C {lab_pin.sym} 420 2900 0 0 {name=l125 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2900 0 0 {name=M1D l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2870 0 0 {name=l126 lab=OUTP}
C {lab_pin.sym} 820 2930 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 780 2900 0 1 {name=l128 lab=GP}
C {lab_pin.sym} 820 2900 0 0 {name=l129 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=M2B l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l130 lab=OUTN}
C {lab_pin.sym} 20 3230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} -20 3200 0 1 {name=l132 lab=GN}
C {lab_pin.sym} 20 3200 0 0 {name=l133 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=M2C l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l134 lab=OUTN}
C {lab_pin.sym} 420 3230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 380 3200 0 1 {name=l136 lab=GN}
C {lab_pin.sym} 420 3200 0 0 {name=l137 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=M2D l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=l138 lab=OUTN}
C {lab_pin.sym} 820 3230 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 780 3200 0 1 {name=l140 lab=GN}
C {lab_pin.sym} 820 3200 0 0 {name=l141 lab=OUTN}
T {Each of M1 and M2 is four instances, for the same reason as M3 and M4: the followers' fingers are 0.13 um long, and one instance of 84 fingers draws one length error for all of them.} 0 3450 0 0 0.2 0.2 {}
