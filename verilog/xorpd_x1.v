// fimora cell model, written by `fimora cell` from the cell description.
// XOR phase detector x1: NAND-NAND, mirror-symmetric in A and B, rise = fall
// path delays: CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)
`timescale 1ns/1ps
`celldefine
module xorpd_x1 (A, B, X);
  input A;
  input B;
  output X;
  assign X = A ^ B;
  specify
    (A => X) = (0.1245, 0.1264);
    (B => X) = (0.1245, 0.1264);
  endspecify
endmodule
`endcelldefine
