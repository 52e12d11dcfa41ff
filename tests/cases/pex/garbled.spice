* pair, extracted by Magic
.subckt pair VDD VSS INP INN OUTP OUTN
X0 OUTP INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
X1 OUTN INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
Cw0 INN INP 2.5e-15
Cw1 INP OUTP 8e-16
Cw2 INN OUTN 8e-16
Cw3 OUTN OUTP
Cw4 OUTP VSS 5e-15
Cw5 OUTN VSS 5.05e-15
Cw6 OUTP untied_substrate 1e-15
Cw7 OUTN untied_substrate 9.5e-16
Cw8 VDD VSS 2e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair
