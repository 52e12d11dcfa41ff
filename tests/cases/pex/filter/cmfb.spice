* nq_cmfb, extracted by Magic
.subckt nq_cmfb VDD VSS OUTP OUTN VC IBIAS CMT TRACK
X0 a OUTP b VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
X1 a OUTN b VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
Cw0 OUTP VSS 9f
Cw1 OUTN VSS 4f
Cw2 OUTN OUTP 8f
Cw3 OUTN TRACK 2f
Cw4 OUTP b 11f
.ends nq_cmfb
