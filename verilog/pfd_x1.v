// fimora cell model, written by `fimora cell` from the cell description.
// NAND-reset phase-frequency detector: two NAND-latch flops (four NANDs each, MC4044 type) set by REF / FB rising, reset together by NAND(UP, DN)
// path delays: fimora_typ.lib (50 ps input slew, FO4)
`timescale 1ns/1ps
`celldefine
module pfd_x1 (REF, FB, UP, DN);
  input REF;
  input FB;
  output UP;
  output DN;
  reg up_r = 1'b0, dn_r = 1'b0;
  assign UP = up_r;
  assign DN = dn_r;
  always @(posedge REF) up_r <= 1'b1;
  always @(posedge FB)  dn_r <= 1'b1;
  always @(up_r or dn_r) if (up_r && dn_r) begin up_r <= 1'b0; dn_r <= 1'b0; end
  specify
    (posedge REF => (UP +: REF)) = (0.2669, 0.2669);
    (posedge FB => (DN +: FB)) = (0.2691, 0.2691);
    (posedge FB => (UP +: FB)) = (0.5878, 0.5878);
    (posedge REF => (DN +: REF)) = (0.5814, 0.5814);
  endspecify
endmodule
`endcelldefine
