* pair INP/INN at 2.01 % with INP 101.005 fF and INN 98.995 fF, suffixes in either case
.subckt bal INP INN VSS
R0 INP INP__label0xt1 12.5
R1 INN INN__label1xt1 12.5
C0 INP__label0xt1 VSS 61.005F
C1 INP 0 40E-15
C2 INN__label1xt1 VSS 58.995fF
C3 INN 0 0.04P
.ends bal
