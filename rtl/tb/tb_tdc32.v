// Testbench for tdc32 with the fimora wrappers and the behavioural models
// (rtl/models/fimora_models.v: tdc_dly_x1 = `FIMORA_DLY_X1 ns).
// For each applied START->STOP interval T the expected code is min(32, floor(T / TD)):
// tap i is 1 when START has passed i+1 stages.  Also checks bubble correction (a forced
// wrong sample inside the thermometer) and reset.  Prints "PASS" or "FAIL: ...".
`timescale 1ns/1ps
`ifndef FIMORA_DLY_X1
 `define FIMORA_DLY_X1 0.050
`endif

module tb_tdc32;
  reg start = 0, stop = 0, rst_n = 1;
  wire [5:0] code;
  integer errors = 0, checks = 0;
  real TD = `FIMORA_DLY_X1;
  reg [31:0] bad;

  tdc32 dut (.start(start), .stop(stop), .rst_n(rst_n), .code(code));

  // One measurement: START rises, STOP rises T later (samples), the line clears,
  // then a second STOP edge registers the count.  `bubble` >= 0 forces that sampler wrong.
  task measure(input real T, input integer bubble, output [5:0] got);
    begin
      #5 start = 1;
      #(T) stop = 1;
      if (bubble >= 0) begin
        #0.2 bad = dut.tap ^ (32'd1 << bubble);
        force dut.tap = bad;
      end
      #1 stop = 0; start = 0;
      #3 stop = 1;                      // registers the count of the sampled taps
      #0.1 got = code;
      if (bubble >= 0) release dut.tap;
      #1 stop = 0;
    end
  endtask

  function integer expect_code(input real T);
    integer n;
    begin
      n = 0;
      while (n < 32 && (n + 1) * TD < T) n = n + 1;
      expect_code = n;
    end
  endfunction

  task check(input real T, input integer bubble);
    reg [5:0] got; integer exp;
    begin
      measure(T, bubble, got);
      exp = expect_code(T);
      checks = checks + 1;
      if (got !== exp[5:0]) begin
        errors = errors + 1;
        $display("FAIL: T=%0.4f ns bubble=%0d: code %0d, expected %0d", T, bubble, got, exp);
      end
    end
  endtask

  integer j, seed;
  integer unsigned r;
  real T;
  initial begin
    seed = 7;
    #1 rst_n = 0;
    #1 if (code !== 6'd0) begin errors = errors + 1; $display("FAIL: reset code %0d", code); end
    rst_n = 1;
    // sweep from 0 to past full scale, a third of a stage at a time (never on a tap edge)
    for (j = 0; j <= 3 * 34; j = j + 1) begin
      T = (j + 0.37) * TD / 3.0;
      check(T, -1);
    end
    // random intervals, kept 10 % of a stage away from a tap edge (the 1 ps time grid)
    for (j = 0; j < 60; j = j + 1) begin
      r = $urandom(seed);
      T = ((r % 35) + 0.1 + 0.8 * ((r / 35) % 101) / 100.0) * TD;
      check(T, -1);
    end
    // a single bubble inside the thermometer (a 1 read as 0, or a 0 read as 1) is corrected
    for (j = 0; j < 20; j = j + 1) begin
      T = (10 + j) * TD + 0.4 * TD;   // 10+j ones
      check(T, 3 + j / 2);            // a zero among the ones
      check(T, 12 + j);               // a one two taps past the edge
    end
    if (errors == 0 && checks > 0) $display("PASS: %0d measurements", checks);
    else $display("FAIL: %0d of %0d measurements wrong", errors, checks);
    $finish;
  end
endmodule
