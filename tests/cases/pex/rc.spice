* pair, extracted by Magic
.subckt pair VDD VSS INP INN OUTP OUTN
X0 OUTP__label1xt0 INP__label2xt0 VSS__label5xt0 VSS__label5xt1 sky130_fd_pr__nfet_g5v0d10v5
+ ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
X1 OUTN__label0xt0 INN__label3xt0 VSS__label5xt2 VSS__label5xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=1.24 pd=4.62 as=1.24 ps=4.62 w=4 l=6
Rw0 OUTP OUTP__label1xn3 7.73606
Rw1 OUTP__label1xn3 OUTP__label1xt0 71.1695
Rw2 OUTN OUTN__label0xn2 7.36106
Rw3 OUTN__label0xn2 OUTN__label0xt0 71.1725
Rw4 INP INP__label2xt0 394
Rw5 INN INN__label3xt0 585.509
Rw6 VSS VSS__label5xn168 2.2022
Rw7 VSS__label5xn168 VSS__label5xt0 20893.8
Rw8 VSS__label5xn168 VSS__label5xt1 1.64697e+06
Rw9 VSS__label5xt1 VSS__label5xt2 6.60241e+06
Cw0 INN__label3xt0 INP__label2xt0 2.5e-15
Cw1 INP__label2xt0 OUTP__label1xn3 8e-16
Cw2 INN__label3xt0 OUTN__label0xn2 8e-16
Cw3 OUTN__label0xn2 OUTP__label1xn3 1.5e-15
Cw4 OUTP__label1xn3 VSS__label5xn168 2.5e-15
Cw5 OUTP__label1xt0 VSS__label5xt0 2.5e-15
Cw6 OUTN__label0xn2 VSS__label5xn168 5.05e-15
Cw7 OUTP__label1xn3 untied_substrate 1e-15
Cw8 OUTN__label0xt0 untied_substrate 9.5e-16
Cw9 VDD__label4xn20 VSS__label5xn168 2e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair
