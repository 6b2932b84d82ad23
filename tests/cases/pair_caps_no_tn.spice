* pair_caps test netlist without TN
Cw0 COP VSS 10f
Cw1 CON VSS 10f
Cw2 TP VSS 10f
Cw3 G1P VSS 10f
Cw4 G1N VSS 10f
Cw5 G2P VSS 10f
Cw6 G2N VSS 10f
Cw7 INP VSS 10f
Cw8 INN VSS 10f
