module trimctl_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real CLOCK_NS = 20.0;          // 50 MHz unless the macro needs a longer cycle
  localparam real OUTPUT_DELAY_NS = 0.1;    // flip-flop clock to output, covers the macro's hold
  localparam int  ACCESSES_PER_CODE = 3 * 128;
  localparam int  TIMEOUT_CYCLES = 8 * (ACCESSES_PER_CODE + 8) + 100;

  // CASE
  string case_name, scenario, params;
  int    expect_first_pass;                 // -1 when no code passes
  real   vdd, period_ns;

  int passed, failed;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else failed++;
    $display("check %-14s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  `include "case_params.svh"

  // CONTROLLER
  logic       clk = 1'b0, rst_n, start = 1'b0;
  logic [3:0] q;
  logic       cen, wen, busy, done, no_guard, no_pass;
  logic [5:0] a;
  logic [3:0] d;
  logic [2:0] trim, code, first_pass;

  trimctl dut (.*);

  // MACRO PINS
  // The bench owns the pins while it preloads the array, the controller otherwise.
  logic       bench_owns = 1'b0;
  logic       bench_cen = 1'b0, bench_wen = 1'b0;
  logic [5:0] bench_a = '0;
  logic [3:0] bench_d = '0;
  logic [2:0] bench_trim = '0;
  logic       macro_cen, macro_wen;
  logic [5:0] macro_a;
  logic [3:0] macro_d;
  logic [2:0] macro_trim;
  real        leak_ua;

  assign #(OUTPUT_DELAY_NS) macro_cen  = bench_owns ? bench_cen  : cen;
  assign #(OUTPUT_DELAY_NS) macro_wen  = bench_owns ? bench_wen  : wen;
  assign #(OUTPUT_DELAY_NS) macro_a    = bench_owns ? bench_a    : a;
  assign #(OUTPUT_DELAY_NS) macro_d    = bench_owns ? bench_d    : d;
  assign #(OUTPUT_DELAY_NS) macro_trim = bench_owns ? bench_trim : trim;

  sram64x4_model macro (
    .CLK(clk), .CEN(macro_cen), .WEN(macro_wen), .A(macro_a), .D(macro_d), .TRIM(macro_trim),
    .Q(q), .VDD(vdd), .LEAK_UA(leak_ua)
  );

  function automatic logic [3:0] checkerboard(input logic [5:0] word);
    return word[2] ? 4'b1010 : 4'b0101;
  endfunction

  // SEQUENCE MONITOR
  // Every access the macro takes while the controller owns the pins is held against the order
  // inverse, checkerboard, inverse, each as 64 writes and then 64 reads from word 0 up.
  int monitor_code, monitor_index, monitor_errors, idle_accesses;
  int codes_complete;

  task automatic monitor_clear;
    monitor_code = 0;
    monitor_index = 0;
    monitor_errors = 0;
    idle_accesses = 0;
    codes_complete = 0;
  endtask

  always @(posedge clk) begin
    int phase, slot;
    logic [3:0] data;
    if (!bench_owns && rst_n === 1'b1 && macro_cen !== 1'b0) begin
      if (!busy) idle_accesses++;
      phase = monitor_index / 128;
      slot = monitor_index % 128;
      data = phase == 1 ? checkerboard(6'(slot % 64)) : ~checkerboard(6'(slot % 64));
      if (macro_cen !== 1'b1 || macro_wen !== (slot < 64) || macro_a !== 6'(slot % 64)
          || macro_trim !== 3'(monitor_code) || (slot < 64 && macro_d !== data)) begin
        if (monitor_errors < 5)
          $display("monitor: code %0d access %0d: cen %b wen %b a %0d d %b trim %0d", monitor_code,
                   monitor_index, macro_cen, macro_wen, macro_a, macro_d, macro_trim);
        monitor_errors++;
      end
      monitor_index++;
      if (monitor_index == ACCESSES_PER_CODE) begin
        monitor_index = 0;
        monitor_code++;
        codes_complete++;
      end
    end
  end

  // STEPS
  task automatic reset_controller;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    monitor_clear();
    @(negedge clk);
  endtask

  `include "steps.svh"

  // Writes the checkerboard at code 7 and reads it back, one access every three cycles.
  task automatic preload;
    int errors;
    errors = 0;
    bench_owns = 1'b1;
    bench_trim = 3'd7;
    for (int word = 0; word < 64; word++) begin
      @(posedge clk);
      bench_cen <= 1'b1; bench_wen <= 1'b1; bench_a <= 6'(word); bench_d <= checkerboard(6'(word));
    end
    for (int word = 0; word < 64; word++) begin
      @(posedge clk);
      bench_cen <= 1'b1; bench_wen <= 1'b0; bench_a <= 6'(word);
      @(posedge clk);
      bench_cen <= 1'b0;
      @(posedge clk);
      if (q !== checkerboard(6'(word))) errors++;
    end
    @(posedge clk);
    bench_cen <= 1'b0;
    bench_wen <= 1'b0;
    @(negedge clk);
    bench_owns = 1'b0;
    check("preload", errors == 0, $sformatf("%0d of 64 words read back as the checkerboard", 64 - errors));
  endtask

  task automatic check_result;
    int  want_first, want_code, want_codes;
    bit  want_no_guard, want_no_pass;
    if (expect_first_pass < 0) begin
      want_first = 7; want_code = 7; want_no_guard = 1; want_no_pass = 1; want_codes = 8;
    end else begin
      // one guard step is one code, and a first pass at 7 leaves no room for it
      want_first = expect_first_pass;
      want_code = expect_first_pass == 7 ? 7 : expect_first_pass + 1;
      want_no_guard = expect_first_pass == 7;
      want_no_pass = 0;
      want_codes = expect_first_pass + 1;
    end
    check("code", code === 3'(want_code), $sformatf("got %0d, expected %0d", code, want_code));
    check("first_pass", first_pass === 3'(want_first),
          $sformatf("got %0d, expected %0d", first_pass, want_first));
    check("no_guard", no_guard === want_no_guard, $sformatf("got %b, expected %b", no_guard, want_no_guard));
    check("no_pass", no_pass === want_no_pass, $sformatf("got %b, expected %b", no_pass, want_no_pass));
    check("trim", trim === code, $sformatf("trim %0d left at the picked code %0d", trim, code));
    check("sequence", monitor_errors == 0 && codes_complete == want_codes && monitor_index == 0,
          $sformatf("%0d codes tried in full, expected %0d, %0d accesses out of order, %0d left over",
                    codes_complete, want_codes, monitor_errors, monitor_index));
    repeat (10) @(negedge clk);
    check("done_held", done === 1'b1 && busy === 1'b0 && idle_accesses == 0,
          $sformatf("done %b busy %b ten cycles on, %0d accesses while idle", done, busy, idle_accesses));
  endtask

  task automatic reset_mid_trim;
    bit cleared;
    wait (trim === 3'd1 && busy === 1'b1);
    repeat (150) @(posedge clk);
    #7.3;
    rst_n = 1'b0;
    #0.01;
    cleared = cen === 1'b0 && wen === 1'b0 && busy === 1'b0 && done === 1'b0 && trim === 3'd0
              && code === 3'd0 && first_pass === 3'd0 && no_guard === 1'b0 && no_pass === 1'b0;
    check("reset_clears", cleared, "outputs at their reset values 10 ps after rst_n falls mid-trim");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    monitor_clear();
    @(negedge clk);
  endtask

  // RUN
  initial begin
    bit finished;
    passed = 0;
    failed = 0;
    monitor_clear();
    if (!$value$plusargs("sram64x4_params=%s", params)) $fatal(1, "no +sram64x4_params");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case");
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
    if (!$value$plusargs("first_pass=%d", expect_first_pass)) $fatal(1, "no +first_pass");
    read_params(params);
    vdd = vdd_v;
    period_ns = CLOCK_NS > min_cycle_ns ? CLOCK_NS : min_cycle_ns;
    $display("case %s, VDD %.3f V, clock %.1f ns", case_name, vdd, period_ns);
    check("clock", period_ns >= min_cycle_ns && period_ns / 2 >= min_high_ns && period_ns / 2 >= min_low_ns
          && clk_wlen_ns + wlen_sae_ns + sae_q_ns + OUTPUT_DELAY_NS < period_ns,
          $sformatf("period %.2f ns against min_cycle %.2f, phases %.2f and %.2f, CLK to Q %.2f", period_ns,
                    min_cycle_ns, min_high_ns, min_low_ns, clk_wlen_ns + wlen_sae_ns + sae_q_ns));

    fork
      forever #(period_ns / 2) clk = ~clk;
    join_none

    reset_controller();
    if (scenario == "preload") preload();
    pulse_start();
    if (scenario == "reset_mid") begin
      reset_mid_trim();
      pulse_start();
    end else if (scenario != "plain" && scenario != "preload") begin
      $fatal(1, "unknown scenario %s", scenario);
    end

    wait_done(finished);
    check("finished", finished, "done within the longest trim");
    if (finished) check_result();

    $display("checks passed %0d failed %0d", passed, failed);
    $finish;
  end

endmodule
