* pair_caps test netlist, values in three notations
.subckt lna_core VDDC VSS VB1 INP INN G1P G1N G2P G2N TP TN COP CON
X0 INP G1P COP VSS sg13_lv_nmos w=2u l=0.13u
Cw0 COP VSS 10f
Cw1 COP INP 2e-15
Cw2 CON VSS 8.0e-15
Cw3 CON COP 1f
Cw4 TP VSS 30f
Cw5 TN VSS 0.03p
Cw6 G1P VSS 12f
Cw7 G1N VSS 13f
Cw8 G2P VSS 20f
+ 
Cw9 G2N
+ VSS 25f
Cw10 INN VSS 4f
Cw11 INP 0 1f
.ends
