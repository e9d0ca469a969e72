* pair INP/INN with a capacitor value that is no SPICE number (line 5)
.subckt bal INP INN VSS
C0 INP VSS 50f
C1 INN VSS 49f
C2 INN__label1xt1 VSS 1.5q
.ends bal
