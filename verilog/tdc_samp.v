// fimora cell model, written by `fimora cell` from the cell description.
// TDC sampling flop: sense-amplifier flop (StrongARM latch + NAND latch), Q = D at CLK rising; setup for D rising = D falling, small setup + hold window
// path delays: fimora_typ.lib (50 ps input slew, FO4)
`timescale 1ns/1ps
`celldefine
module tdc_samp (D, CLK, Q);
  input D;
  input CLK;
  output Q;
  reg q_r;
  assign Q = q_r;
  always @(posedge CLK) q_r <= D;
  specify
    (posedge CLK => (Q +: D)) = (0.3504, 0.3497);
  endspecify
endmodule
`endcelldefine
