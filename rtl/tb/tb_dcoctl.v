// Testbench for dcoctl with the fimora wrappers, the behavioural models and the kit's
// Verilog for sg13g2_nand2_1 (ring enable).  Checks, each printing "FAIL: ..." on error:
//   reset value; ring oscillates with run=1 and stops with run=0;
//   the PI filter against a reference model at every FB edge (exact integ and code);
//   FB late (REF leads) -> code rises to 63 and saturates; FB early -> falls to 0, saturates;
//   thermometer/binary split (en = coarse thermometer, cap_en = ~fine) at the cell pins;
//   closed loop with an ideal DCO model (FB period falls with code): locks near the target.
// Ends with "PASS: ..." or "FAIL: n errors".
`timescale 1ns/1ps

module tb_dcoctl;
  reg rst_n = 1, run = 0, refclk = 0, fbclk = 0;
  reg [2:0] kp = 3'd1;
  reg [3:0] ki = 4'd4;
  wire pd_q, dco_out;
  wire [5:0] code;
  integer errors = 0, checks = 0;

  dcoctl dut (.rst_n(rst_n), .run(run), .refclk(refclk), .fbclk(fbclk), .kp(kp), .ki(ki),
              .pd_q(pd_q), .code(code), .dco_out(dco_out));

  task fail(input [8*80-1:0] msg);
    begin errors = errors + 1; $display("FAIL: %0s (t=%0t code=%0d)", msg, $time, code); end
  endtask

  // ---- reference model of the PI filter, updated on every FB rising edge ----------------
  integer m_integ, m_code, q_seen;
  reg model_on = 0;
  always @(posedge fbclk) if (model_on && rst_n) begin
    q_seen = pd_q;            // value before this edge's PD update (PD output has clk->Q delay)
    if (run) begin
      m_integ = m_integ + (q_seen ? ki : -ki);
      if (m_integ > 1023) m_integ = 1023;
      if (m_integ < 0)    m_integ = 0;
      m_code = (m_integ >> 4) + (q_seen ? kp : -kp);
      if (m_code > 63) m_code = 63;
      if (m_code < 0)  m_code = 0;
    end
    #0.5;
    checks = checks + 1;
    if (dut.integ !== m_integ[9:0]) fail("integrator differs from the model");
    if (code !== m_code[5:0])      fail("code differs from the model");
  end

  // ---- the code split, checked at the cell pins after every update ----------------------
  integer k, n_on;
  always @(code) begin
    #0.1;
    for (k = 0; k < 7; k = k + 1)
      if (dut.en[k] !== (code[5:3] > k)) fail("thermometer bit wrong");
    if (dut.cap_en !== ~code[2:0]) fail("cap enables are not ~fine");
    // the pins themselves, in ring stage 1 and 4
    n_on = dut.g_stg[1].g_unit[0].u_unit.fix.EN + dut.g_stg[1].g_unit[1].u_unit.fix.EN
         + dut.g_stg[1].g_unit[2].u_unit.fix.EN + dut.g_stg[1].g_unit[3].u_unit.fix.EN
         + dut.g_stg[1].g_unit[4].u_unit.fix.EN + dut.g_stg[1].g_unit[5].u_unit.fix.EN
         + dut.g_stg[1].g_unit[6].u_unit.fix.EN;
    if (n_on !== code[5:3]) fail("enabled unit stages != coarse code");
    if ({dut.g_stg[4].u_cap4.fix.EN, dut.g_stg[4].u_cap2.fix.EN, dut.g_stg[4].u_cap1.fix.EN}
        !== ~code[2:0]) fail("load enables at stage 4 are not ~fine");
  end

  // ---- helpers ------------------------------------------------------------------------
  integer edges;
  always @(posedge dco_out) edges = edges + 1;

  // n FB cycles of 10 ns with REF rising `lead` ns before FB (lead < 0: REF after FB)
  task cycles(input integer n, input real lead);
    integer c;
    begin
      for (c = 0; c < n; c = c + 1) begin
        if (lead > 0) begin
          #(5 - lead) refclk = 1; #(lead) fbclk = 1; #5 refclk = 0; fbclk = 0;
        end else begin
          #5 fbclk = 1; #(-lead) refclk = 1; #(5 + lead) refclk = 0; fbclk = 0;
        end
      end
    end
  endtask

  integer last, c, lo, hi, sum;
  real half;
  initial begin
    #1 rst_n = 0;
    #1 if (code !== 6'd32 || dut.integ !== 10'd512) fail("reset value");
    rst_n = 1;
    m_integ = 512; m_code = 32;

    // ring: runs with run=1, stops with run=0
    run = 1; edges = 0; #20;
    if (edges < 10) fail("ring does not oscillate with run=1");
    run = 0; #2 edges = 0; #20;
    if (edges != 0) fail("ring still runs with run=0");
    cycles(3, 1.0);                        // run=0: the loop holds
    if (code !== 6'd32) fail("code moved with run=0");
    run = 1;
    model_on = 1;

    // FB late: code climbs monotonically to 63 and stays (saturation, no wrap)
    last = code;
    for (c = 0; c < 200; c = c + 1) begin
      cycles(1, 1.0);
      if (code < last) fail("code fell while FB was late");
      last = code;
    end
    if (code !== 6'd63 || dut.integ !== 10'h3ff) fail("no saturation at full scale");

    // FB early: falls monotonically to 0 and stays
    kp = 3'd2; ki = 4'd9;
    for (c = 0; c < 200; c = c + 1) begin
      cycles(1, -1.0);
      if (code > last) fail("code rose while FB was early");
      last = code;
    end
    if (code !== 6'd0 || dut.integ !== 10'd0) fail("no saturation at zero");

    // alternating: the proportional path makes the code jump by 2*kp on each reversal
    kp = 3'd3; ki = 4'd1;
    for (c = 0; c < 40; c = c + 1) cycles(1, (c % 2) ? 1.0 : -1.0);

    // closed loop from reset (code 32): ideal DCO, FB period = 10.4 ns - code * 20 ps,
    // 10 ns at code 20 (a bang-bang loop pulls in only from near lock)
    kp = 3'd1; ki = 4'd2;
    model_on = 0; #1 rst_n = 0; #1 rst_n = 1; m_integ = 512; m_code = 32; model_on = 1;
    fork : closed
      forever begin #5 refclk = 1; #5 refclk = 0; end
      forever begin half = (10.4 - code * 0.02) / 2; #(half) fbclk = 1; #(half) fbclk = 0; end
      begin
        #10000;                                  // pull-in takes ~800 cycles
        lo = 63; hi = 0; sum = 0;
        for (c = 0; c < 100; c = c + 1) begin
          @(posedge fbclk);
          if (code < lo) lo = code;
          if (code > hi) hi = code;
          sum = sum + code;
        end
        $display("closed loop: code %0d..%0d, mean %0.2f (target 20)", lo, hi, sum / 100.0);
        if (lo < 16 || hi > 24 || sum < 1850 || sum > 2150) fail("closed loop does not lock near code 20");
        disable closed;
      end
    join

    if (errors == 0) $display("PASS: %0d filter updates checked", checks);
    else $display("FAIL: %0d errors", errors);
    $finish;
  end
endmodule
