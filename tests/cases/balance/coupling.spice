* pair INP/INN with 45 fF each to VSS, 10 fF between them and 5 fF between two pieces of INP
.subckt bal INP INN VSS
R0 INP INP__label0xt1 12.5
R1 INP INP__label0xn2 12.5
C0 INP VSS 45f
C1 INN__label1xt1 VSS 45f
C2 INP__label0xt1 INN__label1xt1 10f
C3 INP__label0xt1 INP__label0xn2 5f
.ends bal
