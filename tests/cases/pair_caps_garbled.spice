* pair_caps test netlist with a garbled value
.subckt lna_core COP CON
Cw0 COP VSS 10f
Cw1 CON VSS ten
.ends
