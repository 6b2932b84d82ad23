v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply_filter.sch} 0 -260 0 0 0.4 0.4 {}
T {core rail capacitance multiplier and current sense} 0 -220 0 0 0.3 0.3 {}
C {iopin.sym} 0 -140 0 0 {name=p1 lab=VDD33}
C {iopin.sym} 140 -140 0 0 {name=p2 lab=VDD}
C {iopin.sym} 280 -140 0 0 {name=p3 lab=VSS}
C {iopin.sym} 420 -140 0 0 {name=p4 lab=VDDC}
C {iopin.sym} 560 -140 0 0 {name=p5 lab=IFR}
C {iopin.sym} 700 -140 0 0 {name=p6 lab=ITEST}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MR l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=IFR}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=IFR}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {MR: narrower than the pass density, so VDDC sits 65 to 80 mV above VDD for room under R1} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 0 0 0 {name=RF w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l13 lab=IFR}
C {lab_pin.sym} 1080 30 0 0 {name=l14 lab=PG}
T {RF: corner 29 kHz at tt} 1120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 0 0 0 {name=RK1 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l15 lab=VDD33}
C {lab_pin.sym} 1440 30 0 0 {name=l16 lab=VK}
T {RK1: VK at 0.85 of VDD33} 1480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=RK2 w=0.5e-6 l=350e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l17 lab=VK}
C {lab_pin.sym} 1800 30 0 0 {name=l18 lab=VSS}
T {RK2: 2.7 uA at tt} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=CK1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 0 {name=l19 lab=VK}
C {lab_pin.sym} 2160 30 0 0 {name=l20 lab=VSS}
T {CK1: corner near 100 kHz} 2200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=CK2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=VK}
C {lab_pin.sym} 2520 30 0 0 {name=l22 lab=VSS}
T {CK2: corner near 100 kHz} 2560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CF1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l23 lab=PG}
C {lab_pin.sym} 0 250 0 0 {name=l24 lab=VSS}
T {CF1: 40 pF, holds PG against Cgd} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 220 0 0 {name=CF2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 190 0 0 {name=l25 lab=PG}
C {lab_pin.sym} 360 250 0 0 {name=l26 lab=VSS}
T {CF2: 40 pF, holds PG against Cgd} 400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 220 0 0 {name=CF3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 720 250 0 0 {name=l28 lab=VSS}
T {CF3: 40 pF, holds PG against Cgd} 760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 220 0 0 {name=CF4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=l29 lab=PG}
C {lab_pin.sym} 1080 250 0 0 {name=l30 lab=VSS}
T {CF4: 40 pF, holds PG against Cgd} 1120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 220 0 0 {name=CF5 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 190 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 1440 250 0 0 {name=l32 lab=VSS}
T {CF5: 40 pF, holds PG against Cgd} 1480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 220 0 0 {name=CF6 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 190 0 0 {name=l33 lab=PG}
C {lab_pin.sym} 1800 250 0 0 {name=l34 lab=VSS}
T {CF6: 40 pF, holds PG against Cgd} 1840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 220 0 0 {name=CF7 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 190 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 2160 250 0 0 {name=l36 lab=VSS}
T {CF7: 40 pF, holds PG against Cgd} 2200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 220 0 0 {name=CF8 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 190 0 0 {name=l37 lab=PG}
C {lab_pin.sym} 2520 250 0 0 {name=l38 lab=VSS}
T {CF8: 40 pF, holds PG against Cgd} 2560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MP0 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l39 lab=PX}
C {lab_pin.sym} -20 440 0 1 {name=l40 lab=PG}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=VDDC}
C {lab_pin.sym} 20 440 0 0 {name=l42 lab=VSS}
T {MP0: unit, 70 uA at tt} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 440 0 0 {name=MP1 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l43 lab=PX}
C {lab_pin.sym} 340 440 0 1 {name=l44 lab=PG}
C {lab_pin.sym} 380 470 0 0 {name=l45 lab=VDDC}
C {lab_pin.sym} 380 440 0 0 {name=l46 lab=VSS}
T {MP1: unit, 70 uA at tt} 400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MP2 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l47 lab=PX}
C {lab_pin.sym} 700 440 0 1 {name=l48 lab=PG}
C {lab_pin.sym} 740 470 0 0 {name=l49 lab=VDDC}
C {lab_pin.sym} 740 440 0 0 {name=l50 lab=VSS}
T {MP2: unit, 70 uA at tt} 760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=MP3 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 0 {name=l51 lab=PX}
C {lab_pin.sym} 1060 440 0 1 {name=l52 lab=PG}
C {lab_pin.sym} 1100 470 0 0 {name=l53 lab=VDDC}
C {lab_pin.sym} 1100 440 0 0 {name=l54 lab=VSS}
T {MP3: unit, 70 uA at tt} 1120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 440 0 0 {name=MP4 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 0 {name=l55 lab=PX}
C {lab_pin.sym} 1420 440 0 1 {name=l56 lab=PG}
C {lab_pin.sym} 1460 470 0 0 {name=l57 lab=VDDC}
C {lab_pin.sym} 1460 440 0 0 {name=l58 lab=VSS}
T {MP4: unit, 70 uA at tt} 1480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 440 0 0 {name=MK l=0.5u w=240u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l59 lab=VDD33}
C {lab_pin.sym} 1780 440 0 1 {name=l60 lab=VK}
C {lab_pin.sym} 1820 470 0 0 {name=l61 lab=PX}
C {lab_pin.sym} 1820 440 0 0 {name=l62 lab=VSS}
T {MK: cascode, pass Vds near 0.35 V at ss_cold} 1840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MP5 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=PX}
C {lab_pin.sym} -20 660 0 1 {name=l64 lab=PG}
C {lab_pin.sym} 20 690 0 0 {name=l65 lab=VDDC}
C {lab_pin.sym} 20 660 0 0 {name=l66 lab=VSS}
T {MP5: unit, 70 uA at tt} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 660 0 0 {name=MP6 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l67 lab=PX}
C {lab_pin.sym} 340 660 0 1 {name=l68 lab=PG}
C {lab_pin.sym} 380 690 0 0 {name=l69 lab=VDDC}
C {lab_pin.sym} 380 660 0 0 {name=l70 lab=VSS}
T {MP6: unit, 70 uA at tt} 400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=MP7 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l71 lab=PX}
C {lab_pin.sym} 700 660 0 1 {name=l72 lab=PG}
C {lab_pin.sym} 740 690 0 0 {name=l73 lab=VDDC}
C {lab_pin.sym} 740 660 0 0 {name=l74 lab=VSS}
T {MP7: unit, 70 uA at tt} 760 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 0 {name=MP8 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l75 lab=PX}
C {lab_pin.sym} 1060 660 0 1 {name=l76 lab=PG}
C {lab_pin.sym} 1100 690 0 0 {name=l77 lab=VDDC}
C {lab_pin.sym} 1100 660 0 0 {name=l78 lab=VSS}
T {MP8: unit, 70 uA at tt} 1120 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 660 0 0 {name=MP9 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l79 lab=PX}
C {lab_pin.sym} 1420 660 0 1 {name=l80 lab=PG}
C {lab_pin.sym} 1460 690 0 0 {name=l81 lab=VDDC}
C {lab_pin.sym} 1460 660 0 0 {name=l82 lab=VSS}
T {MP9: unit, 70 uA at tt} 1480 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=MT l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l83 lab=TX}
C {lab_pin.sym} 1780 660 0 1 {name=l84 lab=PG}
C {lab_pin.sym} 1820 690 0 0 {name=l85 lab=VDDC}
C {lab_pin.sym} 1820 660 0 0 {name=l86 lab=VSS}
T {MT: sense copy, 1/10 of the pass; 4 um units halve the ITEST ratio's mismatch} 1840 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 660 0 0 {name=MKT l=0.5u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 630 0 0 {name=l87 lab=ITEST}
C {lab_pin.sym} 2140 660 0 1 {name=l88 lab=VK}
C {lab_pin.sym} 2180 690 0 0 {name=l89 lab=TX}
C {lab_pin.sym} 2180 660 0 0 {name=l90 lab=VSS}
T {MKT: MK density, so TX tracks PX} 2200 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CD1 model=cap_cmim w=65e-6 l=65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l91 lab=VDDC}
C {lab_pin.sym} 0 910 0 0 {name=l92 lab=VSS}
T {CD1: 25 pF on VDDC} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 880 0 0 {name=CD2 model=cap_cmim w=65e-6 l=65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 850 0 0 {name=l93 lab=VDDC}
C {lab_pin.sym} 360 910 0 0 {name=l94 lab=VSS}
T {CD2: 25 pF on VDDC} 400 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 880 0 0 {name=CD3 model=cap_cmim w=65e-6 l=65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 850 0 0 {name=l95 lab=VDDC}
C {lab_pin.sym} 720 910 0 0 {name=l96 lab=VSS}
T {CD3: 25 pF on VDDC} 760 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 880 0 0 {name=CD4 model=cap_cmim w=65e-6 l=65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 850 0 0 {name=l97 lab=VDDC}
C {lab_pin.sym} 1080 910 0 0 {name=l98 lab=VSS}
T {CD4: 25 pF on VDDC} 1120 820 0 0 0.2 0.2 {}
T {MK keeps VDD33 off the pass drains, whose Cgd and output conductance would otherwise set the rejection near 45 dB.} 0 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 600 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=lw1 lab=VDDC}
C {lab_pin.sym} 2400 630 0 0 {name=lw2 lab=VSS}
T {CW1: VDDC route to the core} 2440 580 0 0 0.2 0.2 {}
