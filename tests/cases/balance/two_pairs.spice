* pairs OUTP/OUTN at 1 % (100.5 and 99.5 fF) and INP/INN at 3 % (101.5 and 98.5 fF)
.subckt bal INP INN OUTP OUTN VSS
C0 OUTP__label2xt0 VSS 100.5f
C1 OUTN__label3xt0 VSS 99.5f
C2 INP VSS 101.5f
C3 INN VSS 98.5f
.ends bal
