* pair, extracted by Magic
.subckt pair VDD VSS INP INN OUTP OUTN
X0 OUTP INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
X1 OUTN INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
Cw0 OUTN OUTP 1.5e-15
Cw1 OUTP VSS 10f
Cw2 OUTN VSS 10.201f
.ends pair
