// START AND WAIT
// The includer defines clk, start, done, busy and TIMEOUT_CYCLES.
task automatic pulse_start;
  @(negedge clk);
  start = 1'b1;
  @(negedge clk);
  start = 1'b0;
endtask

task automatic wait_done(output bit finished);
  finished = 0;
  for (int cycles = 0; cycles < TIMEOUT_CYCLES; cycles++) begin
    @(negedge clk);
    if (done === 1'b1 && busy === 1'b0) begin
      finished = 1;
      break;
    end
  end
endtask
