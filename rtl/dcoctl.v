// dcoctl -- digitally controlled oscillator with its controller, for an all-digital PLL.
//
//   Phase detector: a bang-bang PD (fm_bbpd) samples REF on FB rising: pd_q = 1 means REF
//   was already high, i.e. FB (the divided DCO) is late -> the DCO is too slow -> code up.
//   Loop filter (clocked by FB): proportional-integral, bang-bang error e = pd_q ? +1 : -1,
//     integ <= sat(integ + e*ki)              (integ has FR fractional bits)
//     code  <= sat(integ_int + e*kp)          (integ_int = integ >> FR)
//   both saturating at 0 and full scale, never wrapping.
//   DCO code (6 bits) = {coarse[2:0], fine[2:0]}:
//     coarse -> thermometer en[6:0] (en[k] = coarse > k): the k-th switchable tri-state
//       inverter (fm_stg) of every ring stage; more drive, higher frequency.
//     fine   -> binary switched loads (fm_cap1/2/4 on every ring node) with cap_en = ~fine:
//       a higher fine code removes load, higher frequency.  So frequency rises with code.
//   Ring: fm_ringen (NAND2 of run and the last node: stops and initialises the ring) and
//   NSTG=4 tri-state stages, each a base stage (fm_stg_base, on while run) in parallel with
//   7 switchable unit stages: 5 inversions in all.  dco_out = buffered last node.
`timescale 1ns/1ps

module dcoctl #(
  parameter [5:0] CODE_INIT = 6'd32  // code and integrator after reset (mid scale)
) (
  input  wire       rst_n,   // asynchronous reset of the loop filter
  input  wire       run,     // 1: ring oscillates and the loop tracks; 0: ring stopped, loop holds
  input  wire       refclk,     // reference clock
  input  wire       fbclk,      // feedback clock (DCO divided outside) -- also clocks the filter
  input  wire [2:0] kp,      // proportional step, in code LSBs
  input  wire [3:0] ki,      // integral step, in 1/16 code LSB
  output wire       pd_q,    // phase-detector output (1: FB late)
  output reg  [5:0] code,    // DCO code {coarse, fine}
  output wire       dco_out  // DCO output
);
  localparam CB = 3, FB_BITS = 3, W = CB + FB_BITS, FR = 4, IW = W + FR;
  localparam NT = (1 << CB) - 1;   // 7 thermometer units
  localparam NSTG = 4;             // tri-state stages in the ring (plus the NAND)

  // ---- phase detector -------------------------------------------------------------------
  fm_bbpd u_pd (.REF(refclk), .FB(fbclk), .Q(pd_q));

  // ---- PI loop filter -------------------------------------------------------------------
  reg  [IW-1:0] integ;
  wire [IW+1:0] i_up = {2'b0, integ} + {{(IW-2){1'b0}}, ki};
  wire [IW+1:0] i_dn = {2'b0, integ} - {{(IW-2){1'b0}}, ki};
  wire [IW-1:0] integ_next =
      pd_q ? (i_up[IW] ? {IW{1'b1}} : i_up[IW-1:0])        // clamp at full scale
           : (i_dn[IW+1] ? {IW{1'b0}} : i_dn[IW-1:0]);     // clamp at zero
  wire [W+1:0]  c_up = {2'b0, integ_next[IW-1:FR]} + {{(W-1){1'b0}}, kp};
  wire [W+1:0]  c_dn = {2'b0, integ_next[IW-1:FR]} - {{(W-1){1'b0}}, kp};
  wire [W-1:0]  code_next =
      pd_q ? (c_up[W] ? {W{1'b1}} : c_up[W-1:0])
           : (c_dn[W+1] ? {W{1'b0}} : c_dn[W-1:0]);

  always @(posedge fbclk or negedge rst_n)
    if (!rst_n) begin
      integ <= {CODE_INIT, {FR{1'b0}}};
      code  <= CODE_INIT;
    end else if (run) begin
      integ <= integ_next;
      code  <= code_next;
    end

  // ---- code split: coarse thermometer, fine binary --------------------------------------
  wire [CB-1:0]      coarse = code[W-1:FB_BITS];
  wire [FB_BITS-1:0] fine   = code[FB_BITS-1:0];
  wire [NT-1:0]      en;
  wire [FB_BITS-1:0] cap_en = ~fine;

  genvar s, k;
  generate
    for (k = 0; k < NT; k = k + 1) begin : g_therm
      assign en[k] = (coarse > k);
    end
  endgenerate

  // ---- ring oscillator -------------------------------------------------------------------
  wire [NSTG:0] ring;      // ring[0] = NAND output, ring[s] = output of stage s
  fm_ringen u_ringen (.RUN(run), .A(ring[NSTG]), .Y(ring[0]));
  generate
    for (s = 1; s <= NSTG; s = s + 1) begin : g_stg
      fm_stg_base u_base (.A(ring[s-1]), .EN(run), .Y(ring[s]));
      for (k = 0; k < NT; k = k + 1) begin : g_unit
        fm_stg u_unit (.A(ring[s-1]), .EN(en[k]), .Y(ring[s]));
      end
      fm_cap1 u_cap1 (.EN(cap_en[0]), .Y(ring[s]));
      fm_cap2 u_cap2 (.EN(cap_en[1]), .Y(ring[s]));
      fm_cap4 u_cap4 (.EN(cap_en[2]), .Y(ring[s]));
    end
  endgenerate
  fm_ckbuf u_out (.A(ring[NSTG]), .X(dco_out));
endmodule
