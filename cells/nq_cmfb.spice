* nq_cmfb
* Written by nqgen from its cell description; do not edit.

.subckt nq_cmfb VDD VSS OUTP OUTN VC IBIAS CMT TRACK
XPR_1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XPR_2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XPTF T IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1
XPTT_1 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1
XPTT_2 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1
XPTT_3 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1
XPTT_4 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1
XPTT_5 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1
XPTT_6 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1
XPA DUMP A T VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=2
XPB CMT B T VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=2
XMCMT CMT CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1
XMDMP DUMP DUMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1
XMREP TRACK VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2.1 nf=1
XPRD_1 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1
XPRD_2 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1
XPRD_3 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1
XPRD_4 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1
XPTA A TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=7.8 nf=1
XPTB B TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=7.8 nf=1
XMS1 A OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1
XMS2 A OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1
XMR1 B VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1
XMR2 B VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1
XCA A VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCSP OUTP B sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCSN OUTN B sky130_fd_pr__cap_mim_m3_1 W=9 L=9
.ends nq_cmfb
