* nq_cmfb
* Written by nqgen from its cell description; do not edit.

.subckt nq_cmfb VDD VSS OUTP OUTN VC IBIAS CMT TRACK
XPR_1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XPR_2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMD1 IBIAS VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMD2 IBIAS VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XPTF T IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XPTT_1 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTT_2 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTT_3 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTT_4 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTT_5 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTT_6 T TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD3 T VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD4 T VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPA DUMP A T VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=2 ad=12.4 as=12.4 pd=41.24 ps=41.24
XPB CMT B T VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=2 ad=12.4 as=12.4 pd=41.24 ps=41.24
XMD5 DUMP VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=6.2 as=6.2 pd=20.62 ps=20.62
XMD6 DUMP VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=6.2 as=6.2 pd=20.62 ps=20.62
XMCMT_1 CMT CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMDMP_1 DUMP DUMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD7 CMT VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD8 DUMP VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMCMT_2 CMT CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMDMP_2 DUMP DUMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD9 DUMP VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD10 CMT VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMREP TRACK VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2.1 nf=1 ad=0.651 as=0.651 pd=2.72 ps=2.72
XPRD_1 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPRD_2 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPRD_3 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPRD_4 TRACK TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD11 TRACK VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD12 TRACK VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPTA_1 A TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=3.9 nf=1 ad=1.209 as=1.209 pd=4.52 ps=4.52
XPTB_1 B TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=3.9 nf=1 ad=1.209 as=1.209 pd=4.52 ps=4.52
XMD13 A VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=3.9 nf=1 ad=1.209 as=1.209 pd=4.52 ps=4.52
XMD14 B VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=3.9 nf=1 ad=1.209 as=1.209 pd=4.52 ps=4.52
XPTA_2 A TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=3.9 nf=1 ad=1.209 as=1.209 pd=4.52 ps=4.52
XPTB_2 B TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=3.9 nf=1 ad=1.209 as=1.209 pd=4.52 ps=4.52
XMD15 B VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=3.9 nf=1 ad=1.209 as=1.209 pd=4.52 ps=4.52
XMD16 A VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=12 W=3.9 nf=1 ad=1.209 as=1.209 pd=4.52 ps=4.52
XMS2 A OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XMR1 B VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XMD17 A VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XMD18 B VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XMS1 A OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XMR2 B VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XMD19 B VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XMD20 A VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.26 nf=1 ad=0.3906 as=0.3906 pd=1.88 ps=1.88
XCA A VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCSP_1 OUTP B sky130_fd_pr__cap_mim_m3_1 W=6.3 L=6.3
XCSP_2 OUTP B sky130_fd_pr__cap_mim_m3_1 W=6.3 L=6.3
XCSN_1 OUTN B sky130_fd_pr__cap_mim_m3_1 W=6.3 L=6.3
XCSN_2 OUTN B sky130_fd_pr__cap_mim_m3_1 W=6.3 L=6.3
.ends nq_cmfb
