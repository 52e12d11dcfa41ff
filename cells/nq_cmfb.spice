* nq_cmfb
* Written by nqgen from its cell description; do not edit.

.subckt nq_cmfb VDD VSS OUTP OUTN VC IBIAS CMT TRACK
XPR_1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XPR_2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XPTF T IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XPTT_1 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTT_2 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTT_3 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTT_4 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTT_5 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTT_6 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPA DUMP A T VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=2 ad=12.4 as=12.4 pd=41.24 ps=41.24
XPB CMT B T VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=2 ad=12.4 as=12.4 pd=41.24 ps=41.24
XMCMT CMT CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMDMP DUMP DUMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMREP TRACK VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2.1 nf=1 ad=0.651 as=0.651 pd=2.72 ps=2.72
XPRD_1 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPRD_2 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPRD_3 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPRD_4 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTA A TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=7.8 nf=1 ad=2.418 as=2.418 pd=8.42 ps=8.42
XPTB B TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=7.8 nf=1 ad=2.418 as=2.418 pd=8.42 ps=8.42
XMS1 A OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XMS2 A OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XMR1 B VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XMR2 B VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XCA A VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCSP OUTP B sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCSN OUTN B sky130_fd_pr__cap_mim_m3_1 W=9 L=9
.ends nq_cmfb
