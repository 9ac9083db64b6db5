// fimora cell model, written by `fimora cell` from the cell description.
// majority of three (bubble corrector): X = AB + BC + CA
// path delays: CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)
`timescale 1ns/1ps
`celldefine
module maj3 (A, B, C, X);
  input A;
  input B;
  input C;
  output X;
  assign X = (((A & B) | (B & C)) | (A & C));
  specify
    (A +=> X) = (0.1583, 0.1770);
    (B +=> X) = (0.1531, 0.1702);
    (C +=> X) = (0.1173, 0.1340);
  endspecify
endmodule
`endcelldefine
