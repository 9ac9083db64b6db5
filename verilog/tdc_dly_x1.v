// fimora cell model, written by `fimora cell` from the cell description.
// TDC delay cell, drive x1: two inverters, PMOS scaled so rise = fall
// path delays: CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)
`timescale 1ns/1ps
`celldefine
module tdc_dly_x1 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A +=> X) = (0.0840, 0.0822);
  endspecify
endmodule
`endcelldefine
