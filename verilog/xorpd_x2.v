// fimora cell model, written by `fimora cell` from the cell description.
// XOR phase detector x2: NAND-NAND, mirror-symmetric in A and B, rise = fall
// path delays: CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)
`timescale 1ns/1ps
`celldefine
module xorpd_x2 (A, B, X);
  input A;
  input B;
  output X;
  assign X = A ^ B;
  specify
    (A => X) = (0.1178, 0.1204);
    (B => X) = (0.1178, 0.1204);
  endspecify
endmodule
`endcelldefine
