// fimora cell model, written by `fimora cell` from the cell description.
// TDC vernier fast buffer: two inverters, its load unit tied off (0.3 x 0.13 um NMOS + PMOS); same footprint as its twin
// path delays: fimora_typ.lib (50 ps input slew, FO4)
`timescale 1ns/1ps
`celldefine
module tdc_vfast (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A +=> X) = (0.1015, 0.0996);
  endspecify
endmodule
`endcelldefine
