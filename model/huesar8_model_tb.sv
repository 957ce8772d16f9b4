// huesar8 model testbench

`timescale 1ns / 1ps

module huesar8_model_tb;

  localparam real CLOCK_PERIOD = 500.0;
  localparam real CONVERSION = 10 * CLOCK_PERIOD;
  localparam real PI = 3.14159265358979;

  logic       clk;
  logic       en;
  real        vin;
  logic [7:0] dout;
  logic       done;

  huesar8_model dut (
    .clk  (clk),
    .en   (en),
    .vin  (vin),
    .dout (dout),
    .done (done)
  );

  string  stimulus;
  string  codes_path;
  integer codes_file;
  integer conversions;
  integer written;
  real    level;
  real    low;
  real    high;
  real    middle;
  real    amplitude;
  integer cycles;
  real    step;

  // Clock and enable as in the convert testbench: rising edges from 500 ns, EN at 1002.5 ns
  initial begin
    clk = 1'b0;
    #(CLOCK_PERIOD);
    forever begin
      clk = 1'b1;
      #(CLOCK_PERIOD / 2);
      clk = 1'b0;
      #(CLOCK_PERIOD / 2);
    end
  end

  initial begin
    en = 1'b0;
    #1002.5 en = 1'b1;
  end

  // Read the stimulus choice
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "tb: +stimulus=levels|dc|ramp|sine is missing");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "tb: +codes=FILE is missing");
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "tb: cannot write %s", codes_path);
    written = 0;
    vin = 0.0;

    // Five levels after a start-up conversion of 0.25 V, each applied 3 us into the conversion before
    if (stimulus == "levels") begin
      conversions = 6;
      vin = 0.25;
      #5000 vin = 0.45;
      #5000 vin = 0.05;
      #5000 vin = 0.85;
      #5000 vin = 0.25;
      #5000 vin = 0.65;
    end

    // One level held for a count of conversions
    else if (stimulus == "dc") begin
      if (!$value$plusargs("vin=%f", level) || !$value$plusargs("conversions=%d", conversions))
        $fatal(1, "tb: dc needs +vin and +conversions");
      vin = level;
    end

    // Linear ramp from low to high over the conversions, updated every 250 ns
    else if (stimulus == "ramp") begin
      if (!$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high)
          || !$value$plusargs("conversions=%d", conversions))
        $fatal(1, "tb: ramp needs +low, +high and +conversions");
      step = 250.0;
      forever begin
        vin = low + (high - low) * $realtime / ((conversions + 1) * CONVERSION);
        #(step);
      end
    end

    // Coherent sine over the conversions, updated every 10 ns
    else if (stimulus == "sine") begin
      if (!$value$plusargs("middle=%f", middle) || !$value$plusargs("amplitude=%f", amplitude)
          || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("conversions=%d", conversions))
        $fatal(1, "tb: sine needs +middle, +amplitude, +cycles and +conversions");
      step = 10.0;
      forever begin
        vin = middle + amplitude * $sin(2.0 * PI * cycles * $realtime / (conversions * CONVERSION));
        #(step);
      end
    end

    else $fatal(1, "tb: unknown stimulus %s", stimulus);
  end

  // Write each result as DONE rises
  always @(posedge done) begin
    #1;
    if ($isunknown(dout)) $fatal(1, "tb: unknown output word at %0t", $realtime);
    $fdisplay(codes_file, "%0d", dout);
    written++;
    if (written == conversions) begin
      $fclose(codes_file);
      $display("tb: %0d conversions of %s written to %s", written, stimulus, codes_path);
      $finish;
    end
  end

  // Stop a run that produces no results
  initial begin
    #(1.0e9);
    $fatal(1, "tb: no more results after 1 s of simulated time");
  end

endmodule
