// PARAMETER FILE
// Only the figures that set the bench's supply and clock are read here; the model reads the rest.
real vdd_v, min_cycle_ns, min_high_ns, min_low_ns, clk_wlen_ns, wlen_sae_ns, sae_q_ns;
real sae_q_ra_ns;                 // only for a bench that runs with RA high
bit  have_sae_q_ra;

task automatic read_params(input string name);
  int file, count;
  string text, key;
  real value;
  bit [6:0] seen;
  file = $fopen(name, "r");
  if (file == 0) $fatal(1, "cannot open %s", name);
  seen = '0;
  have_sae_q_ra = 0;
  while ($fgets(text, file) > 0) begin
    count = $sscanf(text, "%s %f", key, value);
    if (count != 2) continue;
    if (key == "vdd_v") begin vdd_v = value; seen[0] = 1; end
    else if (key == "min_cycle_ns") begin min_cycle_ns = value; seen[1] = 1; end
    else if (key == "min_high_ns") begin min_high_ns = value; seen[2] = 1; end
    else if (key == "min_low_ns") begin min_low_ns = value; seen[3] = 1; end
    else if (key == "clk_wlen_ns") begin clk_wlen_ns = value; seen[4] = 1; end
    else if (key == "wlen_sae_ns") begin wlen_sae_ns = value; seen[5] = 1; end
    else if (key == "sae_q_ns") begin sae_q_ns = value; seen[6] = 1; end
    else if (key == "sae_q_ra_ns") begin sae_q_ra_ns = value; have_sae_q_ra = 1; end
  end
  $fclose(file);
  if (seen != '1) $fatal(1, "%s lacks a figure that the bench needs", params);
endtask
