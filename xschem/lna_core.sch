v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core.sch} 0 -300 0 0 0.4 0.4 {}
T {Gm-boosted common-gate core, both halves} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=VDDC}
C {iopin.sym} 120 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} 240 -180 0 0 {name=p3 lab=VB1}
C {iopin.sym} 360 -180 0 0 {name=p4 lab=INP}
C {iopin.sym} 480 -180 0 0 {name=p5 lab=INN}
C {iopin.sym} 600 -180 0 0 {name=p6 lab=G1P}
C {iopin.sym} 720 -180 0 0 {name=p7 lab=G1N}
C {iopin.sym} 840 -180 0 0 {name=p8 lab=G2P}
C {iopin.sym} 960 -180 0 0 {name=p9 lab=G2N}
C {iopin.sym} 1080 -180 0 0 {name=p10 lab=TP}
C {iopin.sym} 1200 -180 0 0 {name=p11 lab=TN}
C {iopin.sym} 1320 -180 0 0 {name=p12 lab=COP}
C {iopin.sym} 1440 -180 0 0 {name=p13 lab=CON}
T {half P} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1P w=2e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDDC}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=COP}
T {R1P: 900 ohm, lower than 950 to give M1 back the room that the lighter output costs at 1 GHz} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1P l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=COP}
C {lab_pin.sym} -20 200 0 1 {name=l4 lab=G1P}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 200 0 0 {name=l6 lab=VSS}
T {M1P: 64 um, a third off the output junction and overlap; gm1 near 6 mS at ss_hot, VB1 1.22 V at ss_cold} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M2P l=0.13u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l7 lab=INP}
C {lab_pin.sym} -20 400 0 1 {name=l8 lab=G2P}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=TP}
C {lab_pin.sym} 20 400 0 0 {name=l10 lab=INP}
T {M2P: moderate inversion, 6.3 mS at 0.37 mA; bulk at source} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RTP w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l11 lab=TP}
C {lab_pin.sym} 0 630 0 0 {name=l12 lab=VSS}
T {RTP: 600 ohm sets B near 6} 30 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 200 0 0 {name=RBP w=1e-6 l=21e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 170 0 0 {name=l13 lab=VB1}
C {lab_pin.sym} -200 230 0 0 {name=l14 lab=G1P}
T {RBP: 30 kohm, far above 1/wCAC at 54 MHz; 1 um wide to match RBN} -420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 400 0 0 {name=RGP w=1e-6 l=21e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 370 0 0 {name=l15 lab=G2P}
C {lab_pin.sym} -200 430 0 0 {name=l16 lab=VSS}
T {RGP: 30 kohm, M2 gate held at ground; 1 um wide to match RGN} -420 440 0 0 0.2 0.2 {}
T {half N} 900 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1N w=2e-6 l=6.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l21 lab=VDDC}
C {lab_pin.sym} 900 30 0 0 {name=l22 lab=CON}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M1N l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l23 lab=CON}
C {lab_pin.sym} 880 200 0 1 {name=l24 lab=G1N}
C {lab_pin.sym} 920 230 0 0 {name=l25 lab=INN}
C {lab_pin.sym} 920 200 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M2N l=0.13u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 880 400 0 1 {name=l28 lab=G2N}
C {lab_pin.sym} 920 430 0 0 {name=l29 lab=TN}
C {lab_pin.sym} 920 400 0 0 {name=l30 lab=INN}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RTN w=2e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l31 lab=TN}
C {lab_pin.sym} 900 630 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/rhigh.sym} 700 200 0 0 {name=RBN w=1e-6 l=21e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 0 {name=l33 lab=VB1}
C {lab_pin.sym} 700 230 0 0 {name=l34 lab=G1N}
C {sg13g2_pr/rhigh.sym} 700 400 0 0 {name=RGN w=1e-6 l=21e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l35 lab=G2N}
C {lab_pin.sym} 700 430 0 0 {name=l36 lab=VSS}
T {half N mirrors half P device for device} 930 -20 0 0 0.2 0.2 {}
T {wire loads: none here, extraction of the drawn cell (layout/lna_core.tcl) gives them} 1400 -80 0 0 0.2 0.2 {}
