// Trim pick of the controller on the real-number model, with the trim bench's parameter file.
module trim_top;
  timeunit 1ns;
  timeprecision 1ps;

  parameter real CLOCK_NS = 20.0;           // 50 MHz, the power row's clock
  parameter real OUTPUT_DELAY_NS = 0.1;     // flip-flop clock to output
  localparam int  TIMEOUT_CYCLES = 8 * (3 * 128 + 8) + 100;

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [3:0] q;
  logic       cen, wen, busy, done, no_guard, no_pass;
  logic [5:0] a;
  logic [3:0] d;
  logic [2:0] trim, code, first_pass;
  logic       macro_cen, macro_wen;
  logic [5:0] macro_a;
  logic [3:0] macro_d;
  logic [2:0] macro_trim;
  real        vdd, leak_ua;
  real        read_vdd, write_vdd;

  trimctl controller (.*);

  assign #(OUTPUT_DELAY_NS) macro_cen  = cen;
  assign #(OUTPUT_DELAY_NS) macro_wen  = wen;
  assign #(OUTPUT_DELAY_NS) macro_a    = a;
  assign #(OUTPUT_DELAY_NS) macro_d    = d;
  assign #(OUTPUT_DELAY_NS) macro_trim = trim;

  sram64x4_model macro (
    .CLK(clk), .CEN(macro_cen), .WEN(macro_wen), .A(macro_a), .D(macro_d), .TRIM(macro_trim),
    .Q(q), .VDD(vdd), .LEAK_UA(leak_ua)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // SUPPLY
  // +write_vdd=V writes at V and reads at the characterised supply, as a write-Vmin screen does.
  always @(macro_cen, macro_wen, read_vdd, write_vdd)
    vdd = macro_cen === 1'b1 && macro_wen === 1'b1 ? write_vdd : read_vdd;

  `include "steps.svh"

  // TRIM
  initial begin
    bit finished;
    #1;
    read_vdd = macro.vdd_v;
    if (!$value$plusargs("write_vdd=%f", write_vdd))
      write_vdd = read_vdd;
    if (macro.min_cycle_ns > CLOCK_NS)
      $fatal(1, "the clock of %0.1f ns is shorter than the macro's shortest cycle of %0.3f ns",
             CLOCK_NS, macro.min_cycle_ns);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    pulse_start();
    wait_done(finished);
    if (!finished)
      $fatal(1, "the controller did not finish within %0d cycles", TIMEOUT_CYCLES);
    if ($isunknown({code, first_pass, no_guard, no_pass}))
      $fatal(1, "unknown result: code %b first pass %b flags %b %b", code, first_pass, no_guard, no_pass);
    $display("picked_code = %0d", code);
    $display("first_pass = %0d", no_pass ? 8 : first_pass);
    $display("no_guard = %0d", no_guard);
    $display("no_pass = %0d", no_pass);
    $finish;
  end
endmodule
