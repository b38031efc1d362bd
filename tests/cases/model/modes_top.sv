// Test bench of the real-number model's underdrive, spare column and defective column, on modes.params.
module modes_top;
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
  // A cycle is 10 ns: inputs move 1 ns in, CLK rises at 5 ns and falls at 10 ns. The static pins
  // move only at the end of a cycle, 5 ns from either edge.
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

  task automatic pins(input logic underdrive, input logic repair, input logic [3:0] column);
    RA = underdrive;
    REDEN = repair;
    REDCOL = column;
  endtask

  initial begin
    // READ TIMING WITH RA HIGH
    pins(1'b1, 1'b0, 4'd0);
    read(6'd3, "ra_read_q");
    $display("ra_clk_to_q_ns = %.4f", q_moved_ns - edge_ns);
    $display("ra_wl_delay_ns = %.4f", dut.wl_time_ns - edge_ns);
    $display("ra_read_time_ns = %.4f", dut.read_time_ns);
    pins(1'b0, 1'b0, 4'd0);
    read(6'd0, "low_read_q");
    $display("low_read_time_ns = %.4f", dut.read_time_ns);

    // WRITE MARGINS BY MODE
    // Words 24 to 31 are rows 6 and 7; way 2, whose bit 1 is stuck, is left out.
    TRIM = 3'd5;
    write(6'd24, 4'b1111);
    pins(1'b1, 1'b0, 4'd0);
    write(6'd25, 4'b1111);
    TRIM = 3'd6;
    write(6'd27, 4'b1111);
    TRIM = 3'd4;
    write(6'd28, 4'b1111);
    pins(1'b0, 1'b0, 4'd0);
    write(6'd29, 4'b1111);
    TRIM = 3'd6;
    write(6'd31, 4'b1111);
    TRIM = 3'd5;
    read(6'd24, "low_code5");
    read(6'd25, "ra_code5");
    read(6'd27, "ra_code6");
    read(6'd28, "ra_code4");
    read(6'd29, "low_code4");
    read(6'd31, "low_code6");

    // DEFECTIVE COLUMN AND ITS REPAIR
    // Word 10 is row 2, way 2, whose bit 1 is stuck at 1; word 9 is row 2, way 1.
    write(6'd10, 4'b0000);
    write(6'd9, 4'b1101);
    read(6'd10, "stuck_read");
    read(6'd9, "stuck_neighbour");
    pins(1'b0, 1'b1, 4'd6);
    read(6'd10, "spare_unwritten");
    write(6'd10, 4'b0000);
    read(6'd10, "repaired_read");
    write(6'd9, 4'b0010);
    $display("repaired_after_write = %b", Q);
    cycle(1'b0, 1'b0, 6'd9, 4'b0000);
    $display("repaired_after_idle = %b", Q);
    read(6'd9, "unmatched_read");

    // The repair is taken at the read's own edge, so a matched read followed at once by an
    // unmatched address still gives the spare's bit at the next edge.
    read(6'd10, "matched_then");
    #1 A = 6'd9;
    #4 $display("next_edge_q = %b", Q);
    CLK = 1'b1;
    #5 CLK = 1'b0;
    $display("unmatched_after = %b", Q);

    // SPARE ONLY ON REPAIRED WRITES
    // Column of bit 3, way 0 is healthy; word 4 is row 1, way 0, word 5 row 1, way 1.
    pins(1'b0, 1'b1, 4'd12);
    write(6'd4, 4'b1000);
    write(6'd5, 4'b0000);
    pins(1'b0, 1'b0, 4'd12);
    write(6'd4, 4'b0000);
    read(6'd4, "array_read");
    pins(1'b0, 1'b1, 4'd12);
    read(6'd4, "spare_read");

    // UNKNOWN AND MOVING PINS
    pins(1'b0, 1'bx, 4'd12);
    read(6'd4, "reden_unknown");
    pins(1'bx, 1'b0, 4'd12);
    read(6'd4, "ra_unknown");
    pins(1'b0, 1'b0, 4'd12);
    read(6'd3, "before_move");
    #1 CEN = 1'b1;
    WEN = 1'b0;
    A = 6'd0;
    #4 CLK = 1'b1;
    #1 RA = 1'b1;
    #4 CLK = 1'b0;
    $display("moved_in_access = %b", Q);
    $finish;
  end
endmodule
