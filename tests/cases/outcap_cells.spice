* Core output wiring with known sums: 2 + 2 x 1 + 3 = 7 fF on COP.
.subckt lna_core VDDC VSS VB1 INP INN G1P G1N G2P G2N TP TN COP CON
X1 COP G1P INP VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 INP G1P COP VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X3 CON G1N INN VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X4 TP G2P INP INP sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X5 INP INP INP VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u
Cw0 COP VSS 2e-15
Cw1 CON COP 1e-15
Cw2 INP COP 3e-15
Cw3 TP VSS 5e-15
.ends
.subckt out_buffer VDD VSS COP CON OUTP OUTN VCMFB VBN
C9 COP VSS 40e-15
.ends out_buffer
