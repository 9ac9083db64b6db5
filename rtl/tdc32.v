// tdc32 -- 32-stage delay-line time-to-digital converter.
//
//   START rises; it runs down a line of 32 delay cells (fm_dly).  STOP rising samples the
//   32 taps (fm_samp): the taps that START has reached read 1, a thermometer code.  Each tap
//   is bubble-corrected by a majority of itself and its two neighbours (fm_maj3; the ends
//   use a constant 1 before tap 0 and 0 after tap 31), the ones are counted (0..32) and the
//   count is registered on the next STOP rising edge: `code` is then the number of stages
//   START passed between its rising edge and the previous STOP rising edge.
//
// The cells behind fm_* are chosen per run: rtl/cells_kit.v (kit cells) or
// rtl/cells_fimora.v (fimora cells).  Delay cells and samplers are instantiated, never
// inferred, so the flow keeps them (cell policy: fimora/block/design.py).
`timescale 1ns/1ps

module tdc32 (
  input  wire       start,   // the event whose delay is measured (rising edge)
  input  wire       stop,    // samples the line (rising edge) and clocks the output register
  input  wire       rst_n,   // asynchronous reset of the output register
  output reg  [5:0] code     // stages passed, 0..32
);
  localparam N = 32;

  wire [N:0]   line;         // line[0] = start, line[i+1] = output of stage i
  wire [N-1:0] tap;          // sampled taps (thermometer, may hold bubbles)
  wire [N-1:0] therm;        // bubble-corrected thermometer

  assign line[0] = start;

  genvar i;
  generate
    for (i = 0; i < N; i = i + 1) begin : g_line
      fm_dly  u_dly  (.A(line[i]), .X(line[i+1]));
      fm_samp u_samp (.D(line[i+1]), .CLK(stop), .Q(tap[i]));
    end
    // majority of each tap with its neighbours; beyond the ends: 1 before, 0 after
    assign therm[0]   = tap[0] | tap[1];          // maj(1, t0, t1)
    assign therm[N-1] = tap[N-2] & tap[N-1];      // maj(t30, t31, 0)
    for (i = 1; i < N - 1; i = i + 1) begin : g_bub
      fm_maj3 u_maj (.A(tap[i-1]), .B(tap[i]), .C(tap[i+1]), .X(therm[i]));
    end
  endgenerate

  // thermometer -> binary: the count of ones (0..32)
  reg [5:0] ones;
  integer k;
  always @* begin
    ones = 6'd0;
    for (k = 0; k < N; k = k + 1)
      ones = ones + {5'd0, therm[k]};
  end

  always @(posedge stop or negedge rst_n)
    if (!rst_n) code <= 6'd0;
    else        code <= ones;
endmodule
