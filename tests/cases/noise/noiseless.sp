* noise stub: first-order filter, gm = 150u (VC - 0.8) into 1 pF, with no noisy element
.param vdd = 3.3
.param kgm = 150u

.subckt nq_lpf VDD VSS INP INN OUTP OUTN VC IBIAS
bp VSS OUTP i = 'kgm*(v(VC)-0.8)*(v(INP,INN) - v(OUTP,OUTN))/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC))'
bn VSS OUTN i = '-kgm*(v(VC)-0.8)*(v(INP,INN) - v(OUTP,OUTN))/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC))'
cp OUTP VSS 1p
cn OUTN VSS 1p
rsupply VDD VSS 33k
rbias IBIAS VDD 1meg
.ends
