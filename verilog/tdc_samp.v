// fimora cell model, written by `fimora cell` from the cell description.
// TDC sampling flop: sense-amplifier flop (StrongARM latch + NAND latch), Q = D at CLK rising; setup for D rising = D falling, small setup + hold window
// path delays: CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)
`timescale 1ns/1ps
`celldefine
module tdc_samp (D, CLK, Q);
  input D;
  input CLK;
  output Q;
  reg q_r;
  assign Q = q_r;
  always @(posedge CLK) q_r <= D;
  // not yet characterised: CLK->Q
endmodule
`endcelldefine
