* nq_gm
* Written by nqgen from its cell description; do not edit.

.subckt nq_gm VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK
XPCD PCAS PCAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3.5 W=3.1 nf=1 ad=0.961 as=0.961 pd=3.72 ps=3.72
XPM0_1 PX0 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.35 W=18.8 nf=4 ad=5.828 as=5.828 pd=21.28 ps=21.28
XPM1_1 PX1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.35 W=18.8 nf=4 ad=5.828 as=5.828 pd=21.28 ps=21.28
XPM2_1 PX2 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.35 W=18.8 nf=4 ad=5.828 as=5.828 pd=21.28 ps=21.28
XMD1 PX1 VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.35 W=4.7 nf=1 ad=1.457 as=1.457 pd=5.32 ps=5.32
XMD2 PX1 VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.35 W=4.7 nf=1 ad=1.457 as=1.457 pd=5.32 ps=5.32
XPM0_2 PX0 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.35 W=18.8 nf=4 ad=5.828 as=5.828 pd=21.28 ps=21.28
XPM1_2 PX1 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.35 W=18.8 nf=4 ad=5.828 as=5.828 pd=21.28 ps=21.28
XPM2_2 PX2 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.35 W=18.8 nf=4 ad=5.828 as=5.828 pd=21.28 ps=21.28
XMD3 PX2 VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.35 W=4.7 nf=1 ad=1.457 as=1.457 pd=5.32 ps=5.32
XMD4 PX2 VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.35 W=4.7 nf=1 ad=1.457 as=1.457 pd=5.32 ps=5.32
XPC1_1 OUTP PCAS PX1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=12.4 as=12.4 pd=42.48 ps=42.48
XMD5 OUTP VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XMD6 OUTP VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XPC2_1 OUTN PCAS PX2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=12.4 as=12.4 pd=42.48 ps=42.48
XMD7 OUTN VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XMD8 OUTN VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XPC0_1 PG PCAS PX0 VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=12.4 as=12.4 pd=42.48 ps=42.48
XMD9 PG VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XMD10 PG VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XPC0_2 PG PCAS PX0 VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=12.4 as=12.4 pd=42.48 ps=42.48
XMD11 PG VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XMD12 PG VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XPC2_2 OUTN PCAS PX2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=12.4 as=12.4 pd=42.48 ps=42.48
XMD13 OUTN VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XMD14 OUTN VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XPC1_2 OUTP PCAS PX1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=12.4 as=12.4 pd=42.48 ps=42.48
XMD15 OUTP VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XMD16 OUTP VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=3.1 as=3.1 pd=10.62 ps=10.62
XPBD_1 PG IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XPBD_2 PG IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMD17 PG VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XMD18 PG VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.24 as=1.24 pd=4.62 ps=4.62
XPBT_1 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_2 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_3 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_4 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_5 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_6 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_7 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_8 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_9 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_10 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_11 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XPBT_12 PG TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD19 PG VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD20 PG VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMT_1 PG CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=2 ad=1.24 as=1.24 pd=5.24 ps=5.24
XMT_2 PG CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=2 ad=1.24 as=1.24 pd=5.24 ps=5.24
XMT_3 PG CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=2 ad=1.24 as=1.24 pd=5.24 ps=5.24
XMT_4 PG CMT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=2 ad=1.24 as=1.24 pd=5.24 ps=5.24
XMD21 PG VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XMD22 PG VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.62 as=0.62 pd=2.62 ps=2.62
XQ VDD VSS INP INN OUTP OUTN PG PCAS nq_quad
.ends nq_gm
