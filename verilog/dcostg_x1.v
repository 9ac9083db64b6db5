// fimora cell model, written by `fimora cell` from the cell description.
// DCO tri-state stage x1: Y = !A when EN = 1, high-Z when EN = 0; 4 legs, rise = fall when enabled
// path delays: fimora_typ.lib (50 ps input slew, FO4)
`timescale 1ns/1ps
`celldefine
module dcostg_x1 (A, EN, Y);
  input A;
  input EN;
  output Y;
  assign Y = EN ? ~A : 1'bz;
  specify
    (A -=> Y) = (0.1225, 0.1232);
  endspecify
  // not yet characterised: EN->Y, EN->Y
endmodule
`endcelldefine
