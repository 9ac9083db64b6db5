// SIMULATION MODELS ONLY -- behavioural stand-ins for the fimora cells, for RTL simulation
// (Icarus) before the generator's own Verilog views (verilog/<cell>.v) exist.  They carry
// nominal `#` delays so that a testbench can see a delay line; the numbers are placeholders,
// not characterised values (those come from lib/fimora_*.lib).  Never synthesised: the
// synthesis flow reads these files with `read_verilog -lib` only, i.e. as empty black boxes,
// so that run (b) still completes (and then fails its fimora-cell gate) without a Liberty.
// Cell names and pins are fixed by the cell generator; power pins are omitted here.
`timescale 1ns/1ps

// ---- delay cells (non-inverting, rise/fall matched) -------------------------------------
module tdc_dly_x1 (input A, output X);
`ifndef FIMORA_DLY_X1
 `define FIMORA_DLY_X1 0.050
`endif
  assign #(`FIMORA_DLY_X1) X = A;
endmodule

module tdc_dly_x2 (input A, output X);
  assign #(0.060) X = A;
endmodule

module tdc_vfast (input A, output X);
  assign #(0.040) X = A;
endmodule

module tdc_vslow (input A, output X);
  assign #(0.050) X = A;
endmodule

// ---- sampling flop: Q = D at CLK rising --------------------------------------------------
module tdc_samp (input D, input CLK, output reg Q);
  always @(posedge CLK) Q <= #(0.060) D;
endmodule

// ---- majority-3 ----------------------------------------------------------------------------
module maj3 (input A, input B, input C, output X);
  assign #(0.030) X = (A & B) | (A & C) | (B & C);
endmodule

// ---- clock buffers -------------------------------------------------------------------------
module ckbuf_x4 (input A, output X);
  assign #(0.030) X = A;
endmodule
module ckbuf_x8 (input A, output X);
  assign #(0.030) X = A;
endmodule
module ckbuf_x16 (input A, output X);
  assign #(0.030) X = A;
endmodule

// ---- phase detectors -----------------------------------------------------------------------
// NAND PFD: UP rises on REF, DN on FB; both high resets both.
module pfd_x1 (input REF, input FB, output reg UP, output reg DN);
  initial begin UP = 1'b0; DN = 1'b0; end
  always @(posedge REF) UP <= #(0.040) 1'b1;
  always @(posedge FB)  DN <= #(0.040) 1'b1;
  always @(UP or DN) if (UP && DN) begin UP <= #(0.060) 1'b0; DN <= #(0.060) 1'b0; end
endmodule

// bang-bang PD: Q = REF sampled on FB rising
module bbpd_x1 (input REF, input FB, output reg Q);
  always @(posedge FB) Q <= #(0.060) REF;
endmodule

module xorpd_x1 (input A, input B, output X);
  assign #(0.040) X = A ^ B;
endmodule
module xorpd_x2 (input A, input B, output X);
  assign #(0.035) X = A ^ B;
endmodule

// ---- DCO stage: tri-state inverter, Y = !A when EN = 1, high-Z when EN = 0 ----------------
module dcostg_x1 (input A, input EN, output Y);
  assign #(0.040) Y = EN ? ~A : 1'bz;
endmodule
module dcostg_x2 (input A, input EN, output Y);
  assign #(0.040) Y = EN ? ~A : 1'bz;
endmodule
module dcostg_x4 (input A, input EN, output Y);
  assign #(0.040) Y = EN ? ~A : 1'bz;
endmodule

// ---- DCO switched load: connects a capacitive load to Y when EN = 1 ----------------------
// Logically invisible: a capacitance cannot be modelled in event-driven Verilog.
module dcocap_x1 (input EN, inout Y);
endmodule
module dcocap_x2 (input EN, inout Y);
endmodule
module dcocap_x4 (input EN, inout Y);
endmodule
