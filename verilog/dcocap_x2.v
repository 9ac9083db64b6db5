// fimora cell model, written by `fimora cell` from the cell description.
// DCO switched load x2: 2 unit(s) of NMOS + PMOS gate capacitance (0.5 x 0.26 um each) on Y, switched in by EN = 1
// path delays: CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)
`timescale 1ns/1ps
`celldefine
module dcocap_x2 (EN, Y);
  input EN;
  inout Y;
  // a switched capacitance on Y: no logic function
endmodule
`endcelldefine
