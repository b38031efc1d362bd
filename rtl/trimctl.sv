// Trim controller that steps the boost code up to the first one at which the checkerboard holds, and reports the next one.
module trimctl (
  input  logic       clk, rst_n, start,
  input  logic [3:0] q,
  output logic       cen, wen,
  output logic [5:0] a,
  output logic [3:0] d,
  output logic [2:0] trim,
  output logic       busy, done,
  output logic [2:0] code,
  output logic [2:0] first_pass,
  output logic       no_guard, no_pass
);

  // STATES
  typedef enum logic [1:0] {IDLE, ACCESS, DRAIN, JUDGE} state_t;

  state_t     state;
  logic [2:0] trial;           // code under test
  logic [1:0] phase;           // 0 inverse, 1 checkerboard, 2 inverse
  logic       reading;         // second half of a phase
  logic [5:0] word;
  logic       drain_count;
  logic       failed;
  logic       issued_read, sampled_read;
  logic [3:0] issued_expect, sampled_expect;

  // PATTERN
  // Words in even rows (A[2] = 0) hold 0101 and words in odd rows 1010 as D[3:0].
  function automatic logic [3:0] pattern(input logic [1:0] phase_of, input logic odd_row);
    logic [3:0] checkerboard;
    checkerboard = odd_row ? 4'b1010 : 4'b0101;
    return (phase_of == 2'd1) ? checkerboard : ~checkerboard;
  endfunction

  // GUARD
  // One guard step is one code, and a first pass at 7 has no room for it.
  logic       guard_short;
  logic [2:0] guarded_code;

  assign guard_short  = trial == 3'd7;
  assign guarded_code = guard_short ? 3'd7 : trial + 3'd1;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      trial          <= '0;
      phase          <= '0;
      reading        <= 1'b0;
      word           <= '0;
      drain_count    <= 1'b0;
      failed         <= 1'b0;
      issued_read    <= 1'b0;
      sampled_read   <= 1'b0;
      issued_expect  <= '0;
      sampled_expect <= '0;
      cen            <= 1'b0;
      wen            <= 1'b0;
      a              <= '0;
      d              <= '0;
      trim           <= '0;
      busy           <= 1'b0;
      done           <= 1'b0;
      code           <= '0;
      first_pass     <= '0;
      no_guard       <= 1'b0;
      no_pass        <= 1'b0;
    end else begin

      // read pipeline: Q is taken one edge after the macro's read edge
      issued_read    <= 1'b0;
      sampled_read   <= issued_read;
      sampled_expect <= issued_expect;

      // An unknown Q must fail the code, so the match takes the if branch and
      // everything else, X included, the else branch.
      if (sampled_read) begin
        if (q == sampled_expect) failed <= failed;
        else                     failed <= 1'b1;
      end

      case (state)
        IDLE: begin
          cen <= 1'b0;
          wen <= 1'b0;
          if (start) begin
            state      <= ACCESS;
            trial      <= '0;
            trim       <= '0;
            phase      <= '0;
            reading    <= 1'b0;
            word       <= '0;
            failed     <= 1'b0;
            busy       <= 1'b1;
            done       <= 1'b0;
            code       <= '0;
            first_pass <= '0;
            no_guard   <= 1'b0;
            no_pass    <= 1'b0;
          end
        end

        // one access a cycle: 64 writes, then 64 reads, for each of the three phases
        ACCESS: begin
          cen           <= 1'b1;
          wen           <= !reading;
          a             <= word;
          d             <= pattern(phase, word[2]);
          issued_read   <= reading;
          issued_expect <= pattern(phase, word[2]);
          word          <= word + 6'd1;
          if (word == 6'd63) begin
            reading <= !reading;
            if (reading) begin
              if (phase == 2'd2) begin
                phase       <= '0;
                drain_count <= 1'b0;
                state       <= DRAIN;
              end else begin
                phase <= phase + 2'd1;
              end
            end
          end
        end

        // two edges for the last read to reach the compare
        DRAIN: begin
          cen         <= 1'b0;
          wen         <= 1'b0;
          drain_count <= 1'b1;
          if (drain_count) state <= JUDGE;
        end

        JUDGE: begin
          if (!failed) begin
            first_pass <= trial;
            code       <= guarded_code;
            trim       <= guarded_code;
            no_guard   <= guard_short;
            busy       <= 1'b0;
            done       <= 1'b1;
            state      <= IDLE;
          end else if (trial == 3'd7) begin
            first_pass <= 3'd7;
            code       <= 3'd7;
            trim       <= 3'd7;
            no_guard   <= 1'b1;
            no_pass    <= 1'b1;
            busy       <= 1'b0;
            done       <= 1'b1;
            state      <= IDLE;
          end else begin
            trial  <= trial + 3'd1;
            trim   <= trial + 3'd1;
            failed <= 1'b0;
            state  <= ACCESS;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
