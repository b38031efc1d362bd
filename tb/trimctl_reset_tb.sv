module trimctl_reset_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real PERIOD_NS = 20.0;
  localparam real OUTPUT_DELAY_NS = 0.1;
  localparam int  TIMEOUT_CYCLES = 8 * (3 * 128 + 8) + 100;

  int checks, passed, failed;
  bit [10:0] unknown_ports;             // one bit an output, set once it was seen unknown
  bit armed = 0;                        // outputs are watched from the first reset on

  // CONTROLLER AND MACRO
  logic       clk = 1'b0, rst_n, start = 1'b0;
  logic       cen, wen, busy, done, no_guard, no_pass;
  logic [5:0] a;
  logic [3:0] d;
  logic [2:0] trim, code, first_pass;
  logic [3:0] q, macro_q;
  logic       poison = 1'b1;            // Q forced unknown
  logic       macro_cen, macro_wen;
  logic [5:0] macro_a;
  logic [3:0] macro_d;
  logic [2:0] macro_trim;
  real        vdd, leak_ua;
  string      params;

  assign q = poison ? 4'bxxxx : macro_q;

  trimctl dut (.*);

  assign #(OUTPUT_DELAY_NS) macro_cen  = cen;
  assign #(OUTPUT_DELAY_NS) macro_wen  = wen;
  assign #(OUTPUT_DELAY_NS) macro_a    = a;
  assign #(OUTPUT_DELAY_NS) macro_d    = d;
  assign #(OUTPUT_DELAY_NS) macro_trim = trim;

  sram64x4_model macro (
    .CLK(clk), .CEN(macro_cen), .WEN(macro_wen), .A(macro_a), .D(macro_d), .TRIM(macro_trim),
    .RA(1'b0), .REDEN(1'b0), .REDCOL(4'd0), .Q(macro_q), .VDD(vdd), .LEAK_UA(leak_ua)
  );

  `include "case_params.svh"

  // CHECKS
  task automatic check_known(input string where);
    bit [10:0] unknown;
    unknown = {$isunknown(cen), $isunknown(wen), $isunknown(a), $isunknown(d), $isunknown(trim),
               $isunknown(busy), $isunknown(done), $isunknown(code), $isunknown(first_pass),
               $isunknown(no_guard), $isunknown(no_pass)};
    checks++;
    if (unknown != '0) begin
      if ((unknown & ~unknown_ports) != '0)
        $display("unknown output at %s (%.3f ns): cen %b wen %b a %b d %b trim %b busy %b done %b code %b first_pass %b no_guard %b no_pass %b",
                 where, $realtime, cen, wen, a, d, trim, busy, done, code, first_pass, no_guard, no_pass);
      unknown_ports |= unknown;
    end
  endtask

  task automatic check_reset_values(input string where);
    bit ok;
    ok = cen === 1'b0 && wen === 1'b0 && a === 6'd0 && d === 4'd0 && trim === 3'd0 && busy === 1'b0
         && done === 1'b0 && code === 3'd0 && first_pass === 3'd0 && no_guard === 1'b0 && no_pass === 1'b0;
    if (ok) passed++;
    else failed++;
    $display("check %-14s %s  every output at its reset value %s", "reset_values", ok ? "pass" : "FAIL", where);
  endtask

  // every output on both clock edges and on every move of the reset once armed
  always @(clk or rst_n)
    if (armed) begin
      #0.01;
      check_known("a clock or reset edge");
    end

  `include "steps.svh"

  // RUN
  // rst_n starts unknown and falls before the first clock edge, so the first check sees the
  // asynchronous reset alone.
  initial begin
    bit finished;
    checks = 0;
    passed = 0;
    failed = 0;
    unknown_ports = '0;
    rst_n = 1'bx;
    if (!$value$plusargs("sram64x4_params=%s", params)) $fatal(1, "no +sram64x4_params");
    read_params(params);
    vdd = vdd_v;
    if (PERIOD_NS < min_cycle_ns || PERIOD_NS / 2 < min_high_ns || PERIOD_NS / 2 < min_low_ns)
      $fatal(1, "a %.1f ns clock is too short for the macro of %s", PERIOD_NS, params);

    #1;
    rst_n = 1'b0;
    armed = 1;
    #0.01;
    check_reset_values("before the first clock edge");
    fork
      #(PERIOD_NS / 2 - 1.0) forever #(PERIOD_NS / 2) clk = ~clk;
    join_none
    repeat (3) @(negedge clk);
    check_reset_values("after three clock edges in reset");
    rst_n = 1'b1;

    // trim with Q unknown, so every code fails, and a reset in the middle of code 2
    pulse_start();
    wait (trim === 3'd2 && busy === 1'b1);
    repeat (200) @(posedge clk);
    #7.3;
    rst_n = 1'b0;
    #0.01;
    check_reset_values("10 ps after a reset in the middle of a trim");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // a reset that falls together with a rising clock edge
    pulse_start();
    repeat (50) @(negedge clk);
    @(posedge clk);
    rst_n = 1'b0;
    #0.01;
    check_reset_values("10 ps after a reset on a clock edge");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // a whole trim with Q from the model, and one with Q unknown throughout
    poison = 1'b0;
    pulse_start();
    wait_done(finished);
    if (finished) passed++;
    else failed++;
    $display("check %-14s %s  trim after the resets, Q from the macro", "finished", finished ? "pass" : "FAIL");
    poison = 1'b1;
    pulse_start();
    wait_done(finished);
    if (finished && no_pass === 1'b1) passed++;
    else failed++;
    $display("check %-14s %s  trim with Q unknown ends with no_pass", "unknown_q", finished && no_pass === 1'b1 ? "pass" : "FAIL");
    repeat (5) @(negedge clk);

    $display("reset checks %0d unknown outputs %0d", checks, $countones(unknown_ports));
    $display("checks passed %0d failed %0d", passed, failed);
    $finish;
  end

endmodule
