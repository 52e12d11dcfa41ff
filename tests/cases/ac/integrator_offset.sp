* ac stub: first-order filter as first_order.sp, and an integrator with OFFSET at its input
.param vdd = 3.3
.param kgm = 150u
.param offset = 5m

.subckt nq_lpf VDD VSS INP INN OUTP OUTN VC IBIAS
bp VSS OUTP i = 'kgm*(v(VC)-0.8)*(v(INP,INN) - v(OUTP,OUTN))/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC))'
bn VSS OUTN i = '-kgm*(v(VC)-0.8)*(v(INP,INN) - v(OUTP,OUTN))/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC))'
cp OUTP VSS 1p
cn OUTN VSS 1p
rsupply VDD VSS 33k
rbias IBIAS VDD 1meg
.ends

.subckt nq_gm VDD VSS INP INN OUTP OUTN VC IBIAS CMT TRACK
bp VSS OUTP i = 'kgm*(v(VC)-0.8)*(v(INP,INN) + offset)/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC))'
bn VSS OUTN i = '-kgm*(v(VC)-0.8)*(v(INP,INN) + offset)/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC))'
rleak OUTP OUTN 10meg
rbias IBIAS VDD 1meg
rcmt CMT VSS 1meg
.ends

.subckt nq_cmfb VDD VSS OUTP OUTN VC IBIAS CMT TRACK
rbias IBIAS VDD 1meg
rcmt CMT VSS 1meg
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1
cmim c0 c1 '2f*(W+0.15)*(L+0.15)'
.ends
