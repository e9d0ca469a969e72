* pair INP/INN with INN left out of the netlist
.subckt bal INP VSS
R0 INP INP__label0xt1 12.5
C0 INP__label0xt1 VSS 50f
.ends bal
