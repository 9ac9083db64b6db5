// fimora cell model, written by `fimora cell` from the cell description.
// bang-bang phase detector: sense-amplifier flop sampling REF on FB rising (Q = 1: REF leads FB)
// path delays: CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)
`timescale 1ns/1ps
`celldefine
module bbpd_x1 (REF, FB, Q);
  input REF;
  input FB;
  output Q;
  reg q_r;
  assign Q = q_r;
  always @(posedge FB) q_r <= REF;
  // not yet characterised: FB->Q
endmodule
`endcelldefine
