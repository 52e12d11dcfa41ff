* one_wire, extracted by Magic
.subckt one_wire VSS OUTP OUTN
Cw0 OUTP VSS 1.0902f
Cw1 OUTN VSS 0.1f
.ends one_wire
