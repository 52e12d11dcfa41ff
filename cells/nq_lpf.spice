* nq_lpf
* Written by nqgen from its cell description; do not edit.

.subckt nq_lpf VDD VSS INP INN OUTP OUTN VC IBIAS
XCP_1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
XCP_2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
XCP_3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
XCP_4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
XCN_1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
XCN_2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
XCN_3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
XCN_4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=7.05 L=7.05
XG1 VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK nq_gm
XG2 VDD VSS OUTN OUTP OUTP OUTN VC IBIAS CMT TRACK nq_gm
XCM VDD VSS OUTP OUTN VC IBIAS CMT TRACK nq_cmfb
.ends nq_lpf
