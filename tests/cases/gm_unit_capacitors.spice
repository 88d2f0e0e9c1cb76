* gm_unit stand-in of plain capacitors: 100 fF on each output and 30 fF on each input to VSS
.subckt gm_unit INP INN OUTP OUTN VTUNE VSEG0 VSEG1 VBN VCP CMFB VDD VSS
cop OUTP VSS 100f
con OUTN VSS 100f
cip INP VSS 30f
cin INN VSS 30f
.ends gm_unit
