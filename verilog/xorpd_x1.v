// fimora cell model, written by `fimora cell` from the cell description.
// XOR phase detector x1: NAND-NAND, mirror-symmetric in A and B, rise = fall
// path delays: fimora_typ.lib (50 ps input slew, FO4)
`timescale 1ns/1ps
`celldefine
module xorpd_x1 (A, B, X);
  input A;
  input B;
  output X;
  assign X = A ^ B;
  specify
    (A => X) = (0.1526, 0.1525);
    (B => X) = (0.1511, 0.1511);
  endspecify
endmodule
`endcelldefine
