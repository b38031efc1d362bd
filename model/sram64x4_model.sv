// Real-number model of the sram64x4 macro, timed and judged by the figures of its block runs.
module sram64x4_model (
  input  logic       CLK, CEN, WEN,   // CEN active high, WEN 1 = write
  input  logic [5:0] A,               // A[5:2] row, A[1:0] column in the group of four
  input  logic [3:0] D,
  input  logic [2:0] TRIM,
  input  logic       RA,              // word-line underdrive, static
  input  logic       REDEN,           // repair on, static
  input  logic [3:0] REDCOL,          // replaced column: [3:2] data bit, [1:0] way; static
  output logic [3:0] Q,               // held until the next read
  input  real        VDD,             // volts
  output real        LEAK_UA          // array standby current at VDD, 256 cells
);
  timeunit 1ns;
  timeprecision 1fs;

  localparam real SUPPLY_WINDOW_V = 0.010;
  localparam int  CELLS = 256;
  localparam real NEVER = -1.0e9;

  // PARAMETERS
  real vdd_v, clk_wlen_ns, wlen_sae_ns, wlen_wl_ns, sae_q_ns;
  real split_mv, split_min_mv, leak_cell_na;
  real setup_cen_ns, hold_cen_ns, setup_wen_ns, hold_wen_ns;
  real setup_a_ns, hold_a_ns, setup_d_ns, hold_d_ns;
  real min_high_ns, min_low_ns, min_cycle_ns;
  real write_sigma_mv;
  bit  have_sigma;
  real vref_mv;
  real wl_sae_ra_ns, sae_q_ra_ns, split_ra_mv;   // read with RA high
  real write_sigma_ra_mv;
  bit  have_sigma_ra;

  real margin_vdd_v [$];              // write_margin_mv and write_margin_ra_mv entries, one a line
  int  margin_code [$];
  real margin_mv [$];
  bit  margin_ra [$];

  int  stuck_bit [$];                 // stuck_column entries, one a line
  int  stuck_way [$];
  int  stuck_value [$];

  int  weak_word [$];                 // weak_cell entries, one a line
  int  weak_bit [$];
  int  weak_value [$];
  real weak_offset_mv [$];

  bit  loaded;
  string params_name;
  string given [$];                   // scalar keys read so far

  // STATE
  logic [3:0] memory [0:63];
  logic       spare [0:15];           // spare column, one cell a row
  real wl_time_ns;                    // last word-line rise
  real read_time_ns;                  // word line at 50% to Q at 50% of the last read

  real rise_ns, fall_ns;
  real cen_moved_ns, wen_moved_ns, a_moved_ns, d_moved_ns;
  logic [5:0] address_now, address_before;   // A now and before its last move
  logic       access_cen, access_wen;
  logic [5:0] access_address;
  logic       access_reden;
  logic [3:0] access_redcol;
  real        q_due_ns;
  real        static_moved_ns;

  // PARAMETER FILE
  function automatic bit was_given(input string key);
    foreach (given[index])
      if (given[index] == key)
        return 1;
    return 0;
  endfunction

  task automatic require(input string name, input string key);
    if (!was_given(key))
      $fatal(1, "%s: no %s", name, key);
  endtask

  task automatic as_real(input string word, output bit ok, output real value);
    string rest;
    ok = $sscanf(word, "%f%s", value, rest) == 1 && value == value;
  endtask

  task automatic as_int(input string word, output bit ok, output int value);
    string rest;
    ok = $sscanf(word, "%d%s", value, rest) == 1;
  endtask

  task automatic set_scalar(input string key, input real value, output bit known);
    known = 1;
    if (key == "vdd_v") vdd_v = value;
    else if (key == "clk_wlen_ns") clk_wlen_ns = value;
    else if (key == "wlen_sae_ns") wlen_sae_ns = value;
    else if (key == "wlen_wl_ns") wlen_wl_ns = value;
    else if (key == "sae_q_ns") sae_q_ns = value;
    else if (key == "split_mv") split_mv = value;
    else if (key == "split_min_mv") split_min_mv = value;
    else if (key == "leak_cell_na") leak_cell_na = value;
    else if (key == "setup_cen_ns") setup_cen_ns = value;
    else if (key == "hold_cen_ns") hold_cen_ns = value;
    else if (key == "setup_wen_ns") setup_wen_ns = value;
    else if (key == "hold_wen_ns") hold_wen_ns = value;
    else if (key == "setup_a_ns") setup_a_ns = value;
    else if (key == "hold_a_ns") hold_a_ns = value;
    else if (key == "setup_d_ns") setup_d_ns = value;
    else if (key == "hold_d_ns") hold_d_ns = value;
    else if (key == "min_high_ns") min_high_ns = value;
    else if (key == "min_low_ns") min_low_ns = value;
    else if (key == "min_cycle_ns") min_cycle_ns = value;
    else if (key == "write_sigma_mv") begin
      write_sigma_mv = value;
      have_sigma = 1;
    end
    else if (key == "vref_mv") vref_mv = value;
    else if (key == "wl_sae_ra_ns") wl_sae_ra_ns = value;
    else if (key == "sae_q_ra_ns") sae_q_ra_ns = value;
    else if (key == "split_ra_mv") split_ra_mv = value;
    else if (key == "write_sigma_ra_mv") begin
      write_sigma_ra_mv = value;
      have_sigma_ra = 1;
    end
    else known = 0;
  endtask

  task automatic read_line(input string name, input int number, input string text);
    string line, key;
    string word_1, word_2, word_3, word_4, extra;
    int    count, index, code, word_index, bit_index, value;
    real   number_1, number_2;
    bit    ok, ok_1, ok_2, ok_3, ok_4, known;

    line = text;
    for (index = 0; index < line.len(); index++)
      if (line[index] == "#") begin
        line = line.substr(0, index - 1);
        break;
      end
    count = $sscanf(line, "%s %s %s %s %s %s", key, word_1, word_2, word_3, word_4, extra);
    if (count <= 0)
      return;

    if (key == "write_margin_mv" || key == "write_margin_ra_mv") begin
      as_real(word_1, ok_1, number_1);
      as_int(word_2, ok_2, code);
      as_real(word_3, ok_3, number_2);
      if (count != 4 || !ok_1 || !ok_2 || !ok_3 || code < 0 || code > 7)
        $fatal(1, "%s:%0d: expected %s VDD_V CODE MV", name, number, key);
      margin_vdd_v.push_back(number_1);
      margin_code.push_back(code);
      margin_mv.push_back(number_2);
      margin_ra.push_back(key == "write_margin_ra_mv");
    end else if (key == "stuck_column") begin
      as_int(word_1, ok_1, bit_index);
      as_int(word_2, ok_2, code);
      as_int(word_3, ok_3, value);
      if (count != 4 || !ok_1 || !ok_2 || !ok_3 || bit_index < 0 || bit_index > 3 || code < 0 || code > 3
          || value < 0 || value > 1)
        $fatal(1, "%s:%0d: expected stuck_column BIT WAY VALUE", name, number);
      foreach (stuck_bit[index])
        if (stuck_bit[index] == bit_index && stuck_way[index] == code)
          $fatal(1, "%s:%0d: column of bit %0d, way %0d given twice", name, number, bit_index, code);
      stuck_bit.push_back(bit_index);
      stuck_way.push_back(code);
      stuck_value.push_back(value);
    end else if (key == "weak_cell") begin
      as_int(word_1, ok_1, word_index);
      as_int(word_2, ok_2, bit_index);
      as_int(word_3, ok_3, value);
      as_real(word_4, ok_4, number_1);
      if (count != 5 || !ok_1 || !ok_2 || !ok_3 || !ok_4 || word_index < 0 || word_index > 63
          || bit_index < 0 || bit_index > 3 || value < 0 || value > 1)
        $fatal(1, "%s:%0d: expected weak_cell WORD BIT VALUE OFFSET_MV", name, number);
      weak_word.push_back(word_index);
      weak_bit.push_back(bit_index);
      weak_value.push_back(value);
      weak_offset_mv.push_back(number_1);
    end else begin
      as_real(word_1, ok, number_1);
      if (count != 2 || !ok)
        $fatal(1, "%s:%0d: expected one number after %s", name, number, key);
      if (was_given(key))
        $fatal(1, "%s:%0d: %s given twice", name, number, key);
      set_scalar(key, number_1, known);
      if (!known)
        $fatal(1, "%s:%0d: unknown key %s", name, number, key);
      given.push_back(key);
    end
  endtask

  task automatic load;
    string name, text, preload;
    int file, number;

    if (loaded)
      return;
    loaded = 1;
    vref_mv = 0.0;
    if (!$value$plusargs("sram64x4_params=%s", name))
      $fatal(1, "sram64x4_model: no +sram64x4_params=FILE");
    params_name = name;
    file = $fopen(name, "r");
    if (file == 0)
      $fatal(1, "sram64x4_model: cannot open %s", name);
    number = 0;
    while ($fgets(text, file) > 0) begin
      number++;
      read_line(name, number, text);
    end
    $fclose(file);
    require(name, "vdd_v");
    require(name, "clk_wlen_ns");
    require(name, "wlen_sae_ns");
    require(name, "wlen_wl_ns");
    require(name, "sae_q_ns");
    require(name, "split_mv");
    require(name, "split_min_mv");
    require(name, "leak_cell_na");
    require(name, "setup_cen_ns");
    require(name, "hold_cen_ns");
    require(name, "setup_wen_ns");
    require(name, "hold_wen_ns");
    require(name, "setup_a_ns");
    require(name, "hold_a_ns");
    require(name, "setup_d_ns");
    require(name, "hold_d_ns");
    require(name, "min_high_ns");
    require(name, "min_low_ns");
    require(name, "min_cycle_ns");

    // The preload file holds 64 lines of four binary digits, word 0 first.
    if ($value$plusargs("sram64x4_preload=%s", preload)) begin
      file = $fopen(preload, "r");
      if (file == 0)
        $fatal(1, "sram64x4_model: cannot open %s", preload);
      $fclose(file);
      $readmemb(preload, memory);
    end
    set_leakage();
  endtask

  // WRITE MARGIN
  // Margin of a code at a supply, interpolated between the nearest points of that code.
  task automatic margin_at(input int code, input bit underdrive, input real supply, output bit ok, output real margin);
    real below_v, above_v, below_mv, above_mv;
    bit  have_below, have_above;
    ok = 0;
    margin = 0.0;
    have_below = 0;
    have_above = 0;
    foreach (margin_code[index]) begin
      if (margin_code[index] != code || margin_ra[index] != underdrive)
        continue;
      if (margin_vdd_v[index] <= supply && (!have_below || margin_vdd_v[index] > below_v)) begin
        below_v = margin_vdd_v[index];
        below_mv = margin_mv[index];
        have_below = 1;
      end
      if (margin_vdd_v[index] >= supply && (!have_above || margin_vdd_v[index] < above_v)) begin
        above_v = margin_vdd_v[index];
        above_mv = margin_mv[index];
        have_above = 1;
      end
    end
    if (have_below && have_above) begin
      ok = 1;
      margin = above_v == below_v ? below_mv
             : below_mv + (above_mv - below_mv) * (supply - below_v) / (above_v - below_v);
    end else if (lone_point(code, underdrive, supply)) begin
      ok = 1;
      margin = have_below ? below_mv : above_mv;
    end
  endtask

  function automatic bit lone_point(input int code, input bit underdrive, input real supply);
    int count;
    real point;
    count = 0;
    foreach (margin_code[index])
      if (margin_code[index] == code && margin_ra[index] == underdrive) begin
        count++;
        point = margin_vdd_v[index];
      end
    return count == 1 && (supply - point <= SUPPLY_WINDOW_V && point - supply <= SUPPLY_WINDOW_V);
  endfunction

  function automatic real offset_of(input int word_index, input int bit_index, input logic value);
    real offset;
    offset = 0.0;
    foreach (weak_word[index])
      if (weak_word[index] == word_index && weak_bit[index] == bit_index && (value === 1'b1) == (weak_value[index] == 1))
        offset += weak_offset_mv[index];
    return offset;
  endfunction

  // SPARE COLUMN
  // A repair that may have taken place leaves the spare cell of the row unknown.
  function automatic bit may_repair(input logic reden, input logic [3:0] redcol, input logic [5:0] address);
    return reden !== 1'b0 && (reden !== 1'b1 || $isunknown(redcol) || $isunknown(address)
                              || address[1:0] == redcol[1:0]);
  endfunction

  function automatic bit repairs(input logic reden, input logic [3:0] redcol, input logic [5:0] address);
    return reden === 1'b1 && !$isunknown(redcol) && !$isunknown(address) && address[1:0] == redcol[1:0];
  endfunction

  task automatic spoil_spare(input logic reden, input logic [3:0] redcol, input logic [5:0] address);
    if (!may_repair(reden, redcol, address))
      return;
    if ($isunknown(address[5:2]))
      foreach (spare[index])
        spare[index] = 1'bx;
    else
      spare[address[5:2]] = 1'bx;
  endtask

  // WRITE
  // The cell at mean less 3 sigma must flip with the margin of the code, as on silicon.
  function automatic logic judged(input logic value, input real margin, input real sigma, input real offset);
    if ($isunknown(value) || margin - 3.0 * sigma - offset <= vref_mv)
      return 1'bx;
    return value;
  endfunction

  task automatic write_word(input logic [5:0] address, input logic [3:0] data, input logic [2:0] code,
                            input logic underdrive, input logic reden, input logic [3:0] redcol);
    real margin, sigma;
    bit  ok;
    ok = 0;
    if (!$isunknown(code) && !$isunknown(underdrive) && (underdrive ? have_sigma_ra : have_sigma)) begin
      sigma = underdrive ? write_sigma_ra_mv : write_sigma_mv;
      margin_at(int'(code), underdrive, VDD, ok, margin);
    end
    if (!ok) begin
      memory[address] = 'x;
      spoil_spare(reden, redcol, address);
      return;
    end
    for (int bit_index = 0; bit_index < 4; bit_index++)
      memory[address][bit_index] = judged(data[bit_index], margin, sigma,
                                          offset_of(address, bit_index, data[bit_index]));
    if (repairs(reden, redcol, address))
      spare[address[5:2]] = judged(data[redcol[3:2]], margin, sigma, 0.0);
    else
      spoil_spare(reden, redcol, address);
  endtask

  // LEAKAGE
  task automatic set_leakage;
    if (loaded && VDD - vdd_v <= SUPPLY_WINDOW_V && vdd_v - VDD <= SUPPLY_WINDOW_V)
      LEAK_UA = CELLS * leak_cell_na / 1000.0;
    else
      LEAK_UA = $bitstoreal(64'h7FF8_0000_0000_0000);   // NaN off the characterised supply
  endtask

  // READ
  // The repair picks the spare's bit by the access's own address and pins, taken at its edge.
  function automatic logic [3:0] read_word(input logic [5:0] address, input logic underdrive,
                                           input logic reden, input logic [3:0] redcol);
    logic [3:0] word;
    if (VDD - vdd_v > SUPPLY_WINDOW_V || vdd_v - VDD > SUPPLY_WINDOW_V)
      return 'x;
    if ($isunknown(address) || $isunknown(underdrive))
      return 'x;
    if ((underdrive ? split_ra_mv : split_mv) < split_min_mv)
      return 'x;
    word = memory[address];
    foreach (stuck_bit[index])
      if (address[1:0] == stuck_way[index])
        word[stuck_bit[index]] = stuck_value[index] == 1;
    if (reden === 1'b0)
      return word;
    if (reden !== 1'b1 || $isunknown(redcol))
      return 'x;
    if (address[1:0] == redcol[1:0])
      word[redcol[3:2]] = spare[address[5:2]];
    return word;
  endfunction

  // The read figures with RA high have no stand-in, so an access in that mode needs all of them.
  task automatic require_underdrive;
    require(params_name, "wl_sae_ra_ns");
    require(params_name, "sae_q_ra_ns");
    require(params_name, "split_ra_mv");
  endtask

  task automatic spoil_read;
    if ($realtime < q_due_ns)
      Q <= #(q_due_ns - $realtime) 'x;
    else
      Q <= 'x;
  endtask

  task automatic spoil_word(input logic [5:0] address);
    if ($isunknown(address))
      foreach (memory[index])
        memory[index] = 'x;
    else
      memory[address] = 'x;
    spoil_spare(access_reden, access_redcol, address);
  endtask

  // A move of CEN or WEN inside its window leaves open whether the access happened and whether it
  // read or wrote, so both the word and Q are spoiled.
  task automatic spoil_access(input bit cen_window, input bit wen_window, input bit a_window,
                              input bit d_window, input bit clock_window, input logic [5:0] other);
    bit enabled, writes, reads;
    enabled = access_cen === 1'b1 || cen_window;
    writes = enabled && (access_wen === 1'b1 || wen_window);
    reads = enabled && (access_wen === 1'b0 || wen_window);
    if (writes && (cen_window || wen_window || a_window || d_window || clock_window)) begin
      spoil_word(access_address);
      if (a_window)
        spoil_word(other);
    end
    if (reads && (cen_window || wen_window || a_window || clock_window))
      spoil_read;
  endtask

  // TIMING WINDOWS
  // The model samples at the edge, so a negative setup or hold figure counts as zero and a move
  // at the edge itself is a violation.
  function automatic bit inside_setup(input real moved_ns, input real setup);
    return moved_ns == $realtime || $realtime - moved_ns < setup;
  endfunction

  function automatic bit inside_hold(input real hold);
    return rise_ns != NEVER && ($realtime == rise_ns || $realtime - rise_ns < hold);
  endfunction

  initial begin
    Q = 'x;
    wl_time_ns = 0.0;
    read_time_ns = 0.0;
    rise_ns = NEVER;
    fall_ns = NEVER;
    cen_moved_ns = NEVER;
    wen_moved_ns = NEVER;
    a_moved_ns = NEVER;
    d_moved_ns = NEVER;
    q_due_ns = NEVER;
    static_moved_ns = NEVER;
    address_before = 'x;
    address_now = A;
    access_cen = 1'b0;
    access_reden = 1'b0;
    access_redcol = '0;
    foreach (spare[index])
      spare[index] = 1'bx;
    load();
  end

  // LEAKAGE
  always @(VDD)
    set_leakage();

  // INPUT MOVES
  always @(CEN) begin
    if (inside_hold(hold_cen_ns))
      spoil_access(1, 0, 0, 0, 0, access_address);
    cen_moved_ns = $realtime;
  end

  always @(WEN) begin
    if (inside_hold(hold_wen_ns))
      spoil_access(0, 1, 0, 0, 0, access_address);
    wen_moved_ns = $realtime;
  end

  always @(A) begin
    if (inside_hold(hold_a_ns))
      spoil_access(0, 0, 1, 0, 0, A);
    address_before = address_now;
    address_now = A;
    a_moved_ns = $realtime;
  end

  always @(D) begin
    if (inside_hold(hold_d_ns))
      spoil_access(0, 0, 0, 1, 0, access_address);
    d_moved_ns = $realtime;
  end

  // STATIC PINS
  // RA, REDEN and REDCOL may move only while no access is under way: a move within the shortest
  // cycle after an access spoils it, and one within the shortest cycle before an edge spoils that
  // access. Leaving an unknown start value is not a move.
  logic       ra_before = 1'bx, reden_before = 1'bx;
  logic [3:0] redcol_before = 'x;

  always @(RA, REDEN, REDCOL) begin
    if ((!$isunknown(ra_before) && RA !== ra_before) || (!$isunknown(reden_before) && REDEN !== reden_before)
        || (!$isunknown(redcol_before) && REDCOL !== redcol_before)) begin
      if (rise_ns != NEVER && $realtime - rise_ns < min_cycle_ns)
        spoil_access(0, 0, 0, 0, 1, access_address);
      static_moved_ns = $realtime;
    end
    ra_before = RA;
    reden_before = REDEN;
    redcol_before = REDCOL;
  end

  // CLOCK
  always @(negedge CLK) begin
    load();
    if (rise_ns != NEVER && $realtime - rise_ns < min_high_ns)
      spoil_access(0, 0, 0, 0, 1, access_address);
    fall_ns = $realtime;
  end

  always @(posedge CLK) begin
    bit cen_window, wen_window, a_window, d_window, clock_window;
    real access_ns, q_delay_ns;

    load();
    cen_window = inside_setup(cen_moved_ns, setup_cen_ns) || $isunknown(CEN);
    wen_window = inside_setup(wen_moved_ns, setup_wen_ns) || $isunknown(WEN);
    a_window = inside_setup(a_moved_ns, setup_a_ns) || $isunknown(A);
    d_window = inside_setup(d_moved_ns, setup_d_ns);
    clock_window = (fall_ns != NEVER && $realtime - fall_ns < min_low_ns)
                || (rise_ns != NEVER && $realtime - rise_ns < min_cycle_ns)
                || (static_moved_ns != NEVER && $realtime - static_moved_ns < min_cycle_ns)
                || $isunknown(CLK);
    rise_ns = $realtime;
    access_cen = CEN;
    access_wen = WEN;
    access_address = A;
    access_reden = REDEN;
    access_redcol = REDCOL;

    if (CEN !== 1'b0) begin
      if (RA === 1'b1)
        require_underdrive();
      access_ns = $realtime;
      if (RA === 1'b1)
        wl_time_ns <= #(clk_wlen_ns + wlen_sae_ns - wl_sae_ra_ns) access_ns + clk_wlen_ns + wlen_sae_ns - wl_sae_ra_ns;
      else
        wl_time_ns <= #(clk_wlen_ns + wlen_wl_ns) access_ns + clk_wlen_ns + wlen_wl_ns;
    end

    if (CEN === 1'b1 && WEN === 1'b1)
      write_word(A, D, TRIM, RA, REDEN, REDCOL);
    if (CEN === 1'b1 && WEN === 1'b0) begin
      q_delay_ns = clk_wlen_ns + wlen_sae_ns + (RA === 1'b1 ? sae_q_ra_ns : sae_q_ns);
      q_due_ns = $realtime + q_delay_ns;
      Q <= #(q_delay_ns) read_word(A, RA, REDEN, REDCOL);
      read_time_ns <= #(q_delay_ns) RA === 1'b1 ? wl_sae_ra_ns + sae_q_ra_ns : wlen_sae_ns - wlen_wl_ns + sae_q_ns;
    end
    spoil_access(cen_window, wen_window, a_window, d_window, clock_window, address_before);
  end
endmodule
