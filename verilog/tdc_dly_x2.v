// fimora cell model, written by `fimora cell` from the cell description.
// TDC delay cell, drive x2: two inverters, PMOS scaled so rise = fall
// path delays: fimora_typ.lib (50 ps input slew, FO4)
`timescale 1ns/1ps
`celldefine
module tdc_dly_x2 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A +=> X) = (0.0973, 0.0961);
  endspecify
endmodule
`endcelldefine
