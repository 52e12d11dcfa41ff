* nq_quad
* Written by nqgen from its cell description; do not edit.

.subckt nq_quad VDD VSS INP INN OUTP OUTN PG PCAS
XM1 OUTN INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=8 nf=2 ad=2.48 as=2.48 pd=9.24 ps=9.24
XM2 OUTP INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=8 nf=2 ad=2.48 as=2.48 pd=9.24 ps=9.24
XMD1 OUTN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMD2 OUTN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XM3 OUTP INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=8 nf=2 ad=2.48 as=2.48 pd=9.24 ps=9.24
XM4 OUTN INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=8 nf=2 ad=2.48 as=2.48 pd=9.24 ps=9.24
XMD3 OUTP VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMD4 OUTP VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMRA PG INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=8 nf=2 ad=2.48 as=2.48 pd=9.24 ps=9.24
XMRB PG INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=8 nf=2 ad=2.48 as=2.48 pd=9.24 ps=9.24
XMD5 PG VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMD6 PG VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMCA PCAS INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMCB PCAS INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
.ends nq_quad
