* nq_gm, extracted by Magic
.subckt nq_gm VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK
X0 px1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
X1 px2 INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
X2 OUTP px1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.46 pd=5.32 as=1.46 ps=5.32 w=4.7 l=5.35
X3 OUTN px2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.46 pd=5.32 as=1.46 ps=5.32 w=4.7 l=5.35
Cw0 INN INP 8e-15
Cw1 INP OUTP 3e-15
Cw2 INN OUTP 2e-15
Cw3 INP OUTN 2.5e-15
Cw4 INN OUTN 3.5e-15
Cw5 OUTN OUTP 10f
Cw6 OUTP VSS 11f
Cw7 OUTN VSS 12f
Cw8 INP VSS 30f
Cw9 INN VSS 25f
Cw10 OUTP untied_substrate 0.5f
Cw11 INN untied_substrate 1f
Cw12 OUTP VDD 16f
Cw13 OUTN VDD 15f
Cw14 OUTP px1 9f
Cw15 OUTN px2 8f
Cw16 VDD VSS 20f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends nq_gm
