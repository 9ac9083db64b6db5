// fimora cell model, written by `fimora cell` from the cell description.
// clock buffer x16: rise = fall delay, output 16x the x1 inverter
// path delays: CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)
`timescale 1ns/1ps
`celldefine
module ckbuf_x16 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A +=> X) = (0.0731, 0.0731);
  endspecify
endmodule
`endcelldefine
