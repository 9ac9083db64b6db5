// fimora cell model, written by `fimora cell` from the cell description.
// clock buffer x4: rise = fall delay, output 4x the x1 inverter
// path delays: CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)
`timescale 1ns/1ps
`celldefine
module ckbuf_x4 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A +=> X) = (0.0756, 0.0755);
  endspecify
endmodule
`endcelldefine
