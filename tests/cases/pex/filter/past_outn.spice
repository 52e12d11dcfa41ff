* nq_gm, extracted by Magic
.subckt nq_gm VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK
X0 OUTP INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
X1 OUTN INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
Cw0 OUTP VSS 5f
Cw1 OUTN VSS 5f
Cw2 INN VSS 10f
Cw3 INP VSS 10.402f
.ends nq_gm
