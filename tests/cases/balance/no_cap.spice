* pair INP/INN on wires and gates but with no capacitor on either net
.subckt bal INP INN OUTP OUTN TAIL VSS
X0 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
R0 INP INP__label0xt1 12.5
R1 INN INN__label1xt1 12.5
C0 OUTP VSS 30f
C1 OUTN VSS 30f
.ends bal
