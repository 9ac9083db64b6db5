// fimora cell model, written by `fimora cell` from the cell description.
// bang-bang phase detector: sense-amplifier flop sampling REF on FB rising (Q = 1: REF leads FB)
// path delays: fimora_typ.lib (50 ps input slew, FO4)
`timescale 1ns/1ps
`celldefine
module bbpd_x1 (REF, FB, Q);
  input REF;
  input FB;
  output Q;
  reg q_r;
  assign Q = q_r;
  always @(posedge FB) q_r <= REF;
  specify
    (posedge FB => (Q +: REF)) = (0.3504, 0.3497);
  endspecify
endmodule
`endcelldefine
