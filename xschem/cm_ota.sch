v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_ota.sch} 0 -800 0 0 0.4 0.4 {}
T {Five-transistor OTA driving the follower bias} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 140 -600 0 0 {name=p2 lab=VSS}
C {iopin.sym} 280 -600 0 0 {name=p3 lab=VCM}
C {iopin.sym} 420 -600 0 0 {name=p4 lab=VREF}
C {iopin.sym} 560 -600 0 0 {name=p5 lab=VCMFB}
C {iopin.sym} 700 -600 0 0 {name=p6 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=VREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M1: long L, low gm for a slow loop} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VCMFB}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=VCM}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {M2: matches M1, output side} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l10 lab=D1}
C {lab_pin.sym} -20 -300 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=VDD}
T {M3: wide, so M1 stays saturated at ss_cold} 40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 420 -270 0 0 {name=l14 lab=VCMFB}
C {lab_pin.sym} 380 -300 0 1 {name=l15 lab=D1}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=VDD}
T {M4: matches M3} 440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 180 300 0 1 {name=l18 lab=VBN}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=VSS}
T {M5: VBN unit, 10 uA tail} 240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=VCMFB}
C {lab_pin.sym} 800 30 0 0 {name=l22 lab=VSS}
T {C1: 5 pF, half of the dominant-pole capacitor} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l23 lab=VCMFB}
C {lab_pin.sym} 1100 30 0 0 {name=l24 lab=VSS}
T {C2: second half, kit area limit} 1140 -70 0 0 0.2 0.2 {}
T {VCM drives the output side, so a high output common mode lowers VCMFB} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=lw1 lab=VCMFB}
C {lab_pin.sym} 1600 30 0 0 {name=lw2 lab=VSS}
T {CW1: VCMFB route to the buffer} 1640 -20 0 0 0.2 0.2 {}
