// Test bench of the real-number model on the hand-made figures of hand.params.
module check_top;
  timeunit 1ns;
  timeprecision 1fs;

  logic       CLK = 1'b0, CEN = 1'b0, WEN = 1'b0;
  logic [5:0] A = 6'd0;
  logic [3:0] D = 4'b0000;
  logic [2:0] TRIM = 3'd5;
  logic       RA = 1'b0, REDEN = 1'b0;
  logic [3:0] REDCOL = 4'd0;
  logic [3:0] Q;
  real        VDD = 1.08, LEAK_UA;
  real        edge_ns, q_moved_ns;

  sram64x4_model dut (.*);

  always @(Q)
    q_moved_ns = $realtime;

  // CYCLES
  // A cycle is 10 ns: inputs move 1 ns in, CLK rises at 5 ns and falls at 10 ns.
  task automatic cycle(input logic enable, input logic write, input logic [5:0] address, input logic [3:0] data);
    #1 CEN = enable;
    WEN = write;
    A = address;
    D = data;
    #4 CLK = 1'b1;
    edge_ns = $realtime;
    #5 CLK = 1'b0;
  endtask

  task automatic read(input logic [5:0] address, input string name);
    cycle(1'b1, 1'b0, address, 4'b0000);
    $display("%s = %b", name, Q);
  endtask

  task automatic write(input logic [5:0] address, input logic [3:0] data);
    cycle(1'b1, 1'b1, address, data);
  endtask

  initial begin
    // READ TIMING
    read(6'd3, "read_q");
    $display("clk_to_q_ns = %.4f", q_moved_ns - edge_ns);
    $display("wl_delay_ns = %.4f", dut.wl_time_ns - edge_ns);
    $display("read_time_ns = %.4f", dut.read_time_ns);
    $display("leak_ua = %.4f", LEAK_UA);

    // WRITE MARGIN
    write(6'd10, 4'b0100);
    write(6'd11, 4'b0100);
    write(6'd12, 4'b0100);
    read(6'd10, "boundary_pass");
    read(6'd11, "boundary_fail");
    read(6'd12, "boundary_equal");

    VDD = 1.14;
    write(6'd20, 4'b1111);
    VDD = 1.08;
    read(6'd20, "interpolated");

    TRIM = 3'd4;
    VDD = 1.095;
    write(6'd21, 4'b1111);
    VDD = 1.085;
    write(6'd22, 4'b1111);
    VDD = 1.08;
    TRIM = 3'd5;
    read(6'd21, "lone_far");
    read(6'd22, "lone_near");

    // INPUT WINDOWS
    // A reaches word 3 0.1 ns before the edge, inside the 0.2 ns setup time.
    #1 CEN = 1'b1;
    WEN = 1'b0;
    A = 6'd0;
    #3.9 A = 6'd3;
    #0.1 CLK = 1'b1;
    #5 CLK = 1'b0;
    $display("setup_q = %b", Q);
    read(6'd40, "after_q");

    // A leaves word 3 0.02 ns after the edge, inside the 0.05 ns hold time.
    #1 A = 6'd3;
    #4 CLK = 1'b1;
    #0.02 A = 6'd0;
    #4.98 CLK = 1'b0;
    $display("hold_q = %b", Q);

    // D moves 0.1 ns before the edge of a write.
    #1 WEN = 1'b1;
    A = 6'd41;
    D = 4'b0000;
    #3.9 D = 4'b1111;
    #0.1 CLK = 1'b1;
    #5 CLK = 1'b0;
    read(6'd41, "setup_write");
    read(6'd42, "untouched");

    // SUPPLY
    VDD = 1.10;
    read(6'd40, "off_supply_q");
    $display("off_supply_leak = %f", LEAK_UA);
    $finish;
  end
endmodule
