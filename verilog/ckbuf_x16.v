// fimora cell model, written by `fimora cell` from the cell description.
// clock buffer x16: rise = fall delay, output 16x the x1 inverter
// path delays: fimora_typ.lib (50 ps input slew, FO4)
`timescale 1ns/1ps
`celldefine
module ckbuf_x16 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A +=> X) = (0.0977, 0.0967);
  endspecify
endmodule
`endcelldefine
