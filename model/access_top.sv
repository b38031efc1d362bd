// Access bench of the real-number model, reading the far word after a word of the opposite value.
module access_top;
  timeunit 1ns;
  timeprecision 1fs;

  logic       CLK = 1'b0, CEN = 1'b1, WEN = 1'b0;
  logic [5:0] A = 6'd56;              // row 14, way 0
  logic [3:0] D = 4'b0000;
  logic [2:0] TRIM = 3'd0;
  logic       RA, REDEN = 1'b0;
  logic [3:0] REDCOL = 4'd0;
  logic [3:0] Q;
  real        VDD, LEAK_UA;

  real        q_moved_ns = -1.0;
  logic [3:0] q_start, q_end;

  sram64x4_model dut (.*);

  // CLOCK AND ADDRESS
  // The edges are the 50% points of the transistor bench: CLK rises at 5.05 and 25.05 ns and falls
  // at 15.15 ns, and A moves to row 15 at 5.15 ns, 0.1 ns after the first edge.
  initial begin
    if (!$value$plusargs("vdd=%f", VDD))
      $fatal(1, "access_top: no +vdd=V");
    if (!$value$plusargs("ra=%b", RA))
      $fatal(1, "access_top: no +ra=0 or +ra=1");
    #5.05  CLK = 1'b1;
    #0.1   A = 6'd60;
    #10.0  CLK = 1'b0;
    #9.9   q_start = Q;
    CLK = 1'b1;
    #10.1  CLK = 1'b0;
    #1.85  q_end = Q;
    $display("q_start = %b", q_start);
    $display("q_end = %b", q_end);
    $display("wl_time_ns = %.9g", dut.wl_time_ns);
    $display("q_time_ns = %.9g", q_moved_ns);
    $display("read_time_ns = %.9g", dut.read_time_ns);
    $display("leak_ua = %.9g", LEAK_UA);
    $finish;
  end

  always @(Q)
    if ($realtime > 25.0)
      q_moved_ns = $realtime;
endmodule
