* OUTP/OUTN with OUTN the heavier (97 and 103 fF, drains of 0.28 and 0.30 um2, 2.28 and 2.6 um)
.subckt bal OUTP OUTN INP INN TAIL VSS
X0 OUTP__label2xt0 INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 OUTN__label3xt0 INN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.28 ps=2.28 w=2 l=1
R0 OUTP OUTP__label2xt0 3.1
R1 OUTN OUTN__label3xt0 3.1
C0 OUTP__label2xt0 VSS 57f
C1 OUTP TAIL 40f
C2 OUTN__label3xt0 VSS 63f
C3 OUTN TAIL 40f
.ends bal
