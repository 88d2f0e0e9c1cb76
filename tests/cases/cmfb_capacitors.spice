* cmfb stand-in of plain capacitors: 1 pF across the inputs and 200 fF from each input to VSS
.subckt cmfb INP INN VCM CMFB VBN VBPC VDD VSS
cx INP INN 1p
cp INP VSS 200f
cn INN VSS 200f
.ends cmfb
