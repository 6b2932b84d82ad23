* ============================================================================
* nyala_front.spice   nyala-front LNA macro assembly
* ============================================================================

* --------------------------------------------------------------- the macro --
.subckt nyala_front VDD33 VDD VSS INP INN OUTP OUTN IREF TRIM3 TRIM2 TRIM1 TRIM0 GSTEP
+ ITEST
xloop VDD33 VDD VSS INP INN OUTP OUTN IREF TRIM3 TRIM2 TRIM1 TRIM0 GSTEP ITEST VCMFB VCMFB
+ SERVO SERVO nyala_front_open
.ends nyala_front

* ---------------------------------------------------- loops left open --
* The loops are opened only by their testbenches. cmloop puts its probe
* between VCMFBO (OTA output) and VCMFBI (follower bias), replica between
* SERVO (replica amplifier output) and FOLLOWER (the VB1 follower's gate).
.subckt nyala_front_open VDD33 VDD VSS INP INN OUTP OUTN IREF TRIM3 TRIM2 TRIM1
+ TRIM0 GSTEP ITEST VCMFBO VCMFBI SERVO FOLLOWER

* supply
xfilter  VDD33 VDD VSS VDDC IFR ITEST supply_filter

* bias and trim
xdac     VDD VDD33 VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VB1 VBN IFR trim_dac
xrep     VB1 VSS VDD VBN SERVO FOLLOWER cg_replica

* core
xcore    VDDC VSS VB1 INP INN G1P G1N G2P G2N TP TN COP CON lna_core
xxcap    INP INN G2P G2N TP TN G1P G1N VSS lna_xcap

* gain step
xstep    VDD33 VDD VSS GSTEP COP CON TP TN gain_step

* output and common mode
xbuf     VDD VSS COP CON OUTP OUTN VCMFBI VBN out_buffer
xsense   VDD VSS OUTP OUTN VCM VREF cm_sense
xota     VDD VSS VCM VREF VCMFBO VBN cm_ota

.ends nyala_front_open
