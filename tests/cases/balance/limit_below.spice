* pair INP/INN at 1.99 % with INP 100.995 fF and INN 99.005 fF, on pieces and a continued line
.subckt bal INP INN VSS
R0 INP INP__label0xt1 12.5
R1 INN INN__label1xt1 12.5
C0 INP__label0xt1 VSS 60.995f
C1 INP 0 4e-14
C2 INN__label1xt1 VSS
+ 59.005e-15
C3 INN 0 0.04p
.ends bal
