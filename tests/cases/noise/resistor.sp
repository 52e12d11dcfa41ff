* noise stub: first-order filter, gm = 150u (VC - 0.8) into 1 pF, sensing INP through 100k
.param vdd = 3.3
.param kgm = 150u

* The stage senses v(x) for INP, and x sees INP through rn alone, so the
* input carries the 4kTR noise of rn, the only noise that reaches the outputs.
.subckt nq_lpf VDD VSS INP INN OUTP OUTN VC IBIAS
rn INP x 100k
bp VSS OUTP i = 'kgm*(v(VC)-0.8)*(v(x,INN) - v(OUTP,OUTN))/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC))'
bn VSS OUTN i = '-kgm*(v(VC)-0.8)*(v(x,INN) - v(OUTP,OUTN))/2 - 1m*((v(OUTP)+v(OUTN))/2 - v(VC))'
cp OUTP VSS 1p
cn OUTN VSS 1p
rsupply VDD VSS 33k
rbias IBIAS VDD 1meg
.ends
