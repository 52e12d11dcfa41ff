* nq_gm
* Written by nqgen from its cell description; do not edit.

.subckt nq_gm VDD VSS INP INN OUTP OUTN VC IBIAS CMT
XMRA PG INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5.8 W=2.9 nf=1
XMRB PG INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5.8 W=2.9 nf=1
XMCA PCAS INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5.8 W=1.45 nf=1
XMCB PCAS INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5.8 W=1.45 nf=1
XPCD PCAS PCAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3.5 W=3 nf=1
XPM0 PX0 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3.5 W=32 nf=4
XPM1_1 PX1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3.5 W=32 nf=4
XPM1_2 PX1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3.5 W=32 nf=4
XPM2_1 PX2 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3.5 W=32 nf=4
XPM2_2 PX2 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3.5 W=32 nf=4
XPC0 PG PCAS PX0 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=32 nf=4
XPC1_1 OUTP PCAS PX1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=32 nf=4
XPC1_2 OUTP PCAS PX1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=32 nf=4
XPC2_1 OUTN PCAS PX2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=32 nf=4
XPC2_2 OUTN PCAS PX2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=32 nf=4
XPBP_1 OUTP IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XPBP_2 OUTP IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XPBN_1 OUTN IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XPBN_2 OUTN IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XMTP_1 OUTP CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1
XMTP_2 OUTP CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1
XMTN_1 OUTN CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1
XMTN_2 OUTN CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1
XQ VDD VSS INP INN OUTP OUTN nq_quad
.ends nq_gm
