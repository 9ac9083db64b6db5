// fimora cell model, written by `fimora cell` from the cell description.
// majority of three (bubble corrector): X = AB + BC + CA
// path delays: fimora_typ.lib (50 ps input slew, FO4)
`timescale 1ns/1ps
`celldefine
module maj3 (A, B, C, X);
  input A;
  input B;
  input C;
  output X;
  assign X = (((A & B) | (B & C)) | (A & C));
  specify
    (A +=> X) = (0.1838, 0.1961);
    (B +=> X) = (0.1752, 0.1944);
    (C +=> X) = (0.1293, 0.1468);
  endspecify
endmodule
`endcelldefine
