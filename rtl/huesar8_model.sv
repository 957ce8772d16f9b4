// huesar8 real-number model

`timescale 1ns / 1ps

module huesar8_model (
  input  logic       clk,
  input  logic       en,
  input  real        vin,
  output logic [7:0] dout,
  output logic       done
);

  localparam int HISTORY = 64;
  localparam int TAU_POINTS = 16;
  localparam real TIE_V = 1.0e-12;

  logic       smpt;
  logic       smp;
  logic       dec;
  logic       comp;
  logic [7:0] dac;

  sar_logic logic_core (
    .clk  (clk),
    .en   (en),
    .comp (comp),
    .smpt (smpt),
    .smp  (smp),
    .dac  (dac),
    .dec  (dec),
    .dout (dout),
    .done (done)
  );

  // Parameters, read once from the file named by +model_params
  real    vref;
  real    vcm;
  real    w_in;
  real    w [8];
  real    offset_v;
  real    noise_v;
  real    tau_vin [TAU_POINTS];
  real    tau_s [TAU_POINTS];
  int     tau_count;
  integer seed;

  // Recent input, kept for the tracking delay
  real history_t [HISTORY];
  real history_v [HISTORY];
  int  history_last;

  real v_sampled;
  real v_top;
  real v_noise;

  // Read the parameter file
  task automatic read_params(input string path);
    int     file;
    int     count;
    string  line;
    logic [8*16:1] name;
    real    first;
    real    second;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
    tau_count = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f %f", name, first, second);
      if      (name == "vref")     vref = first;
      else if (name == "vcm")      vcm = first;
      else if (name == "w_in")     w_in = first;
      else if (name == "w7")       w[7] = first;
      else if (name == "w6")       w[6] = first;
      else if (name == "w5")       w[5] = first;
      else if (name == "w4")       w[4] = first;
      else if (name == "w3")       w[3] = first;
      else if (name == "w2")       w[2] = first;
      else if (name == "w1")       w[1] = first;
      else if (name == "w0")       w[0] = first;
      else if (name == "offset_v") offset_v = first;
      else if (name == "noise_v")  noise_v = first;
      else if (name == "tau") begin
        if (count != 3 || tau_count == TAU_POINTS)
          $fatal(1, "model: bad tau line in %s: %s", path, line);
        tau_vin[tau_count] = first;
        tau_s[tau_count] = second;
        tau_count++;
      end
      else $fatal(1, "model: unknown parameter in %s: %s", path, line);
    end
    $fclose(file);
    if (tau_count == 0) $fatal(1, "model: no tau table in %s", path);
  endtask

  initial begin
    string path;

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: +model_params=FILE is missing");
    if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
    vref = -1.0;
    vcm = -1.0;
    w_in = -1.0;
    offset_v = 0.0;
    noise_v = -1.0;
    foreach (w[i]) w[i] = -1.0;
    read_params(path);
    if (vref <= 0.0 || vcm <= 0.0 || w_in <= 0.0 || noise_v < 0.0)
      $fatal(1, "model: vref, vcm, w_in or noise_v missing in %s", path);
    foreach (w[i]) if (w[i] <= 0.0) $fatal(1, "model: bit weight w%0d missing in %s", i, path);
    comp = 1'b0;
    history_last = 0;
    foreach (history_t[i]) begin
      history_t[i] = 0.0;
      history_v[i] = vin;
    end
  end

  // Record the input
  always @(vin) begin
    history_last = (history_last + 1) % HISTORY;
    history_t[history_last] = $realtime;
    history_v[history_last] = vin;
  end

  // Tracking delay at an input level, linear in the table
  function automatic real tracking_delay(input real level);
    if (level <= tau_vin[0]) return tau_s[0];
    for (int i = 1; i < tau_count; i++)
      if (level <= tau_vin[i])
        return tau_s[i - 1] + (tau_s[i] - tau_s[i - 1]) * (level - tau_vin[i - 1]) / (tau_vin[i] - tau_vin[i - 1]);
    return tau_s[tau_count - 1];
  endfunction

  // Input at an earlier time, linear between recorded points
  function automatic real input_at(input real when);
    int newer;
    int older;

    newer = history_last;
    if (when >= history_t[newer]) return history_v[newer];
    for (int step = 0; step < HISTORY - 1; step++) begin
      older = (newer + HISTORY - 1) % HISTORY;
      if (history_t[older] <= when) begin
        if (history_t[newer] == history_t[older]) return history_v[newer];
        return history_v[older] + (history_v[newer] - history_v[older])
               * (when - history_t[older]) / (history_t[newer] - history_t[older]);
      end
      newer = older;
    end
    $fatal(1, "model: the input history does not reach back to %0.3f ns; the input changes too often", when);
    return 0.0;
  endfunction

  // Sampled charge: the top plates leave VCM when SMPT falls
  always @(negedge smpt)
    v_sampled = input_at($realtime - 1e9 * tracking_delay(vin));

  // Weighted DAC sum on TOP
  always @* begin
    v_top = vcm;
    if (!smpt) begin
      v_top = vcm - w_in / 256.0 * v_sampled;
      for (int i = 0; i < 8; i++)
        if (dac[i]) v_top += w[i] / 256.0 * vref;
    end
  end

  // Comparison with offset and noise while CLK is low; the latch holds COMP otherwise
  // A difference within TIE_V of zero counts as VIN on the trial level and keeps the bit, so an
  // exact transition converts to the upper code as floor(256 VIN / VREF) does, whatever the
  // rounding of the weighted sum.
  always @(negedge clk)
    if (dec) begin
      v_noise = noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
      comp <= vcm + offset_v + v_noise - v_top > -TIE_V;
    end

endmodule
