// fimora cell model, written by `fimora cell` from the cell description.
// clock buffer x8: rise = fall delay, output 8x the x1 inverter
// path delays: fimora_typ.lib (50 ps input slew, FO4)
`timescale 1ns/1ps
`celldefine
module ckbuf_x8 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A +=> X) = (0.0981, 0.0967);
  endspecify
endmodule
`endcelldefine
