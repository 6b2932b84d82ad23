* Part of the extracted core: the four R1 stripes, a dummy and one RT stripe.
.subckt lna_core VDDC VSS VB1 INP INN G1P G1N G2P G2N TP TN COP CON
X4 VDDC VDDC VSS rppd l=7.04u w=1u
X52 VDDC COP VSS rppd l=7.04u w=1u
X98 TN VSS VSS rppd l=4.35u w=1u
X146 VDDC CON VSS rppd l=7.04u w=1u
X237 COP VDDC VSS rppd l=7.04u w=1u
X326 CON VDDC VSS rppd l=7.04u w=1u
Cw0 CON COP 5.6623e-16
.ends
