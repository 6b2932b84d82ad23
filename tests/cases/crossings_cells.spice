* The cells of bench op
* lna_core, extracted by Magic
.subckt lna_core VDDC VSS VB1 INP INN G1P G1N G2P G2N TP TN COP CON
* cm_ota
X0 COP G1P INP VSS sg13_lv_nmos w=2u l=0.13u
.ends
* supply_filter
.subckt supply_filter VDD33 VDD VSS VDDC IFR ITEST
.ends
* trim_dac
.subckt trim_dac VDD VDD33 VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 IBR VBN IFR
.ends
