`timescale 1ns / 1ps

module model_hd;

  import model_plusargs::*;

  parameter int Dies = 128;

  localparam realtime Period = 1000ns;
  localparam realtime Timeout = 200us;
  localparam int Slices = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic [2:0]  trim = 3'd3;

  real         difference_na;
  real         other_sigma;
  real         margin_plus_na;
  real         margin_minus_na;
  real         offset_na;
  real         noise_na;
  logic [63:0] base_seed;
  string       sweep_path;
  bit          drawn = 1'b0;
  real         sweep_sigmas [$];
  real         sweep_na [$];

  logic [Dies-1:0]       valid;
  logic [Dies-1:0][15:0] ids;
  logic [Dies-1:0][15:0] masks;

  always #(Period / 2) clk = ~clk;

  function automatic real normal(input int index);
    return model_draws::normal(base_seed, index);
  endfunction

  // typical device current over its threshold draw, in sigmas, from the sweep that the bench simulated
  task automatic read_sweep(input string path);
    int  file;
    real sigmas;
    real current_na;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the threshold sweep %s", path);
    while ($fscanf(file, "%f %f", sigmas, current_na) == 2) begin
      sweep_sigmas.push_back(sigmas);
      sweep_na.push_back(current_na);
    end
    if (!$feof(file) || sweep_na.size() < 2)
      $fatal(1, "the threshold sweep %s holds an unreadable line or fewer than two points", path);
    $fclose(file);
  endtask

  // A draw beyond the sweep takes its end point; the sweep spans six sigma.
  function automatic real device_na(input real sigmas);
    int last;
    real share;
    last = sweep_sigmas.size() - 1;
    if (sigmas <= sweep_sigmas[0])
      return sweep_na[0];
    if (sigmas >= sweep_sigmas[last])
      return sweep_na[last];
    for (int j = 0; j < last; j++)
      if (sigmas < sweep_sigmas[j + 1]) begin
        share = (sigmas - sweep_sigmas[j]) / (sweep_sigmas[j + 1] - sweep_sigmas[j]);
        return sweep_na[j] + share * (sweep_na[j + 1] - sweep_na[j]);
      end
    return sweep_na[last];
  endfunction

  // Each pair device draws its threshold through the sweep, which keeps the current log-normal, and its current
  // factor, width and length together as one normal share of its current.
  function automatic real pair_difference_na(input int index);
    real first_na;
    real second_na;
    first_na = device_na(normal(4 * index)) * (1.0 + other_sigma * normal(4 * index + 1));
    second_na = device_na(normal(4 * index + 2)) * (1.0 + other_sigma * normal(4 * index + 3));
    return first_na - second_na;
  endfunction

  // one model of the macro a die, each slice with its own difference and noise seed
  for (genvar k = 0; k < Dies; k++) begin : die
    logic [15:0] id;
    logic [15:0] mask;
    logic        sdo;
    logic        id_valid;

    mooring_id_model macro (.*);

    assign valid[k] = id_valid;
    assign ids[k] = id;
    assign masks[k] = mask;

    // The noise seeds take the counts after those of the differences, so no seed repeats a difference's draw.
    initial begin
      wait (drawn);
      for (int i = 0; i < Slices; i++) begin
        macro.difference_na[i] = difference_na + pair_difference_na(k * Slices + i);
        macro.margin_plus_na[i] = margin_plus_na;
        macro.margin_minus_na[i] = margin_minus_na;
        macro.offset_na[i] = offset_na;
        macro.noise_na[i] = noise_na;
        macro.seed[i] = model_draws::mixed(base_seed, 64'(8 * Dies * Slices + k * Slices + i + 1));
      end
    end
  end

  // reset, trigger and the start-up screen of every die at once
  initial begin
    difference_na = required_real("difference_na");
    other_sigma = required_real("other_sigma");
    if (!$value$plusargs("sweep=%s", sweep_path))
      $fatal(1, "+sweep is missing");
    read_sweep(sweep_path);
    margin_plus_na = required_real("margin_plus_na");
    margin_minus_na = required_real("margin_minus_na");
    offset_na = required_real("offset_na");
    noise_na = required_real("noise_na");
    base_seed = required_seed();
    drawn = 1'b1;

    // reset asserted ahead of the first clock edge, so that no unknown DECIDE reaches a slice
    #(100ns) rst_n = 1'b0;
    #(2.1us) rst_n = 1'b1;
    #(3.1us) en = 1'b1;
    wait (valid == '1);
    #(Period);
    if (valid !== '1)
      $fatal(1, "ID_VALID fell on %0d dies", Dies - $countones(valid));
    if ($isunknown({ids, masks}))
      $fatal(1, "an ID or MASK bit is unknown");
    for (int k = 0; k < Dies; k++)
      $display("die %0d id %04h mask %04h", k, ids[k], masks[k]);
    $finish(0);
  end

  initial begin
    #(Timeout);
    $fatal(1, "ID_VALID is high on %0d of %0d dies at %0t", $countones(valid), Dies, $realtime);
  end

endmodule
