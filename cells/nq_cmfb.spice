* nq_cmfb
* Written by nqgen from its cell description; do not edit.

.subckt nq_cmfb VDD VSS OUTP OUTN VC IBIAS CMT
XPR_1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XPR_2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XPT_1 T IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XPT_2 T IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XPA CMT A T VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XPB DUMP B T VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2
XMCMT CMT CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1
XMDMP DUMP DUMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1
XMREP PREP VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.525 nf=1
XPRD PREP PREP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1
XPTA A PREP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1
XPTB B PREP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1
XMS1 A OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1
XMS2 A OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1
XMR1 B VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1
XMR2 B VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1
XCA A VSS sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5
XCSP OUTP B sky130_fd_pr__cap_mim_m3_1 W=6.4 L=6.4
XCSN OUTN B sky130_fd_pr__cap_mim_m3_1 W=6.4 L=6.4
XCB B VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
.ends nq_cmfb
