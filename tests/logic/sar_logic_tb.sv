// SAR logic testbench

`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real PERIOD = 500.0;
  localparam real VREF = 0.9;
  localparam real LSB = VREF / 256.0;
  localparam int RANDOM_CONVERSIONS = 200;
  localparam int SEED = 20250;
  localparam real TIME_LIMIT = 5.0e6;

  logic clk = 1'b0;
  logic en;
  real  vin = 0.0;
  wire [7:0] dout;
  wire       done;

  huesar8_model dut (
    .clk  (clk),
    .en   (en),
    .vin  (vin),
    .dout (dout),
    .done (done)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  int    failures = 0;
  int    conversions = 0;
  int    seed = SEED;
  string test_case = "power-up";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.1f ns, %s: %s", $realtime, test_case, what);
  endtask

  // Ideal code of an input, clipped to the top code at full scale
  function automatic int ideal_code(input real level);
    int code;
    code = $rtoi($floor(256.0 * level / VREF));
    if (code > 255) code = 255;
    if (code < 0) code = 0;
    return code;
  endfunction

  // Reference of the conversion sequence, reset at once by EN falling
  int         edges_since_en;
  bit         running;
  int         cycle;
  real        sample;
  int         expected_code;
  logic       ref_smpt;
  logic       ref_smp;
  logic       ref_dec;
  logic       ref_done;
  logic [7:0] ref_dac;
  logic [7:0] ref_dout;
  realtime    last_event = -1.0;

  task automatic reset_reference;
    edges_since_en = 0;
    running = 1'b0;
    cycle = 0;
    ref_smpt = 1'b1;
    ref_smp = 1'b0;
    ref_dec = 1'b0;
    ref_done = 1'b0;
    ref_dac = 8'd0;
    ref_dout = 8'd0;
  endtask

  initial reset_reference();

  always @(negedge en) begin
    last_event = $realtime;
    reset_reference();
  end

  // COMP is held by the latch while CLK is high, so it is read at the rising edge
  always @(posedge clk) begin
    last_event = $realtime;
    if (en === 1'b1) begin
      edges_since_en++;
      ref_done = 1'b0;
      if (!running) begin
        if (edges_since_en == 2) begin
          running = 1'b1;
          cycle = 0;
        end
      end else begin
        if (cycle == 1) begin
          ref_dac = 8'b1000_0000;
        end else if (cycle >= 2 && cycle <= 8) begin
          ref_dac[9 - cycle] = dut.comp;
          ref_dac[8 - cycle] = 1'b1;
        end else if (cycle == 9) begin
          ref_dout = {ref_dac[7:1], dut.comp};
          ref_done = 1'b1;
          ref_dac = 8'd0;
          expected_code = ideal_code(sample);
        end
        cycle = (cycle + 1) % 10;
      end
      ref_smp = running && cycle <= 1;
      ref_dec = running && cycle >= 2;
      ref_smpt = !(running && cycle >= 2);
    end
  end

  // SMPT falls at F1, which is the sampling instant
  always @(negedge clk) begin
    last_event = $realtime;
    if (en === 1'b1 && running && cycle == 1) begin
      ref_smpt = 1'b0;
      sample = vin;
    end
  end

  // Compare every output with the reference just after each clock edge
  task automatic check_outputs(input string edge_name);
    if (dut.smpt !== ref_smpt)
      fail($sformatf("SMPT %b after %s, expected %b", dut.smpt, edge_name, ref_smpt));
    if (dut.smp !== ref_smp)
      fail($sformatf("SMP %b after %s, expected %b", dut.smp, edge_name, ref_smp));
    if (dut.dec !== ref_dec)
      fail($sformatf("DEC %b after %s, expected %b", dut.dec, edge_name, ref_dec));
    if (dut.dac !== ref_dac)
      fail($sformatf("DAC %b after %s, expected %b", dut.dac, edge_name, ref_dac));
    if (done !== ref_done)
      fail($sformatf("DONE %b after %s, expected %b", done, edge_name, ref_done));
    if (dout !== ref_dout)
      fail($sformatf("DOUT %0d after %s, expected %0d from the decisions", dout, edge_name, ref_dout));
  endtask

  always @(posedge clk) begin
    #1;
    check_outputs("a rising edge");
    if (ref_done) begin
      conversions++;
      if (dout !== expected_code)
        fail($sformatf("code %0d for %.9f V, expected %0d", dout, sample, expected_code));
    end
  end

  always @(negedge clk) begin
    #1;
    check_outputs("a falling edge");
  end

  // Outputs may move only at a clock edge or when EN falls
  always @(dut.smpt, dut.smp, dut.dec, dut.dac, dout, done)
    if ($realtime != last_event && $realtime > 0)
      fail("an output changed away from a clock edge and EN");

  // Wait for a rising edge, then a delay into its cycle
  task automatic after_rising_edge(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  // Wait for the reference to reach a cycle
  task automatic wait_cycle(input int target);
    int edges;
    edges = 0;
    do begin
      @(posedge clk);
      #0.1;
      edges++;
    end while (!(running && cycle == target) && edges < 30);
    if (edges >= 30) fail($sformatf("cycle %0d never reached", target));
  endtask

  // Random level over the input range
  function automatic real random_level();
    return VREF * real'($unsigned($random(seed))) / 4294967296.0;
  endfunction

  // Convert each level back to back; a level is set just after the R2 that
  // ends the sampling of the conversion before it
  real levels[$];

  task automatic convert_levels();
    foreach (levels[i]) begin
      wait_cycle(2);
      vin = levels[i];
    end
    wait_cycle(2);
    wait_cycle(0);
  endtask

  // Count rising edges from EN rising to the first DONE; it is 12 when the
  // first sampling cycle starts at the second edge
  task automatic check_first_conversion(input string how);
    int edges;
    int count_at_start;
    edges = 0;
    count_at_start = conversions;
    do begin
      @(posedge clk);
      #2;
      edges++;
    end while (done !== 1'b1 && edges < 20);
    if (edges != 12)
      fail($sformatf("first DONE at rising edge %0d after EN rose %s, expected 12", edges, how));
    if (conversions != count_at_start + 1)
      fail($sformatf("first conversion after EN rose %s was not checked", how));
  endtask

  // Check the power-down state straight after EN falls
  task automatic check_reset_state(input string when);
    #1;
    if (dut.smpt !== 1'b1) fail($sformatf("SMPT %b %s, expected 1", dut.smpt, when));
    if (dut.smp !== 1'b0) fail($sformatf("SMP %b %s, expected 0", dut.smp, when));
    if (dut.dec !== 1'b0) fail($sformatf("DEC %b %s, expected 0", dut.dec, when));
    if (dut.dac !== 8'd0) fail($sformatf("DAC %b %s, expected 0", dut.dac, when));
  endtask

  int    count_at_start;
  string phase;

  initial begin
    // Start in power-down; EN goes from unknown to low, which resets the logic
    #1 en = 1'b0;
    $display("sar_logic_tb: model parameters from +model_params, seed %0d", SEED);
    repeat (3) @(posedge clk);

    // Edge inputs, EN rising just after a rising edge
    test_case = "edge inputs";
    $display("sar_logic_tb: %s", test_case);
    vin = 0.0;
    after_rising_edge(1.0);
    en = 1'b1;
    check_first_conversion("1 ns after an edge");
    levels = '{LSB, VREF / 2.0, VREF, 0.0};
    convert_levels();

    // Random inputs back to back
    test_case = "random inputs";
    $display("sar_logic_tb: %s, %0d conversions", test_case, RANDOM_CONVERSIONS);
    levels = {};
    repeat (RANDOM_CONVERSIONS) levels.push_back(random_level());
    count_at_start = conversions;
    convert_levels();
    if (conversions - count_at_start < RANDOM_CONVERSIONS)
      fail($sformatf("%0d random conversions checked, expected %0d", conversions - count_at_start, RANDOM_CONVERSIONS));

    // EN falling in each cycle, in the high and the low half of CLK
    for (int target = 0; target < 10; target++) begin
      for (int half = 0; half < 2; half++) begin
        phase = half ? "low" : "high";
        test_case = $sformatf("EN falling in cycle %0d, CLK %s", target, phase);
        $display("sar_logic_tb: %s", test_case);
        vin = random_level();
        wait_cycle(target);
        #(half ? 300.0 : 100.0);
        en = 1'b0;
        check_reset_state("just after EN fell");
        repeat (2) @(posedge clk);
        check_reset_state("two edges after EN fell");
        #(half ? 330.0 : 80.0);
        en = 1'b1;
        check_first_conversion({"in the ", phase, " half"});
      end
    end

    // EN rising 1 ns before a rising edge
    test_case = "EN rising just before an edge";
    $display("sar_logic_tb: %s", test_case);
    en = 1'b0;
    after_rising_edge(PERIOD - 1.0);
    en = 1'b1;
    check_first_conversion("1 ns before an edge");

    // EN low for less than a period, within one half and across an edge
    test_case = "short EN low pulse";
    $display("sar_logic_tb: %s", test_case);
    wait_cycle(5);
    #50 en = 1'b0;
    check_reset_state("in a 100 ns EN low pulse");
    #99 en = 1'b1;
    check_first_conversion("after a 100 ns low pulse");
    wait_cycle(7);
    #150 en = 1'b0;
    check_reset_state("in a 400 ns EN low pulse across an edge");
    #399 en = 1'b1;
    check_first_conversion("after a 400 ns low pulse");

    // EN high for less than a period from power-down, with and without an edge
    test_case = "short EN high pulse";
    $display("sar_logic_tb: %s", test_case);
    en = 1'b0;
    after_rising_edge(10.0);
    en = 1'b1;
    #100 en = 1'b0;
    check_reset_state("after a 100 ns EN high pulse");
    after_rising_edge(400.0);
    en = 1'b1;
    #200 en = 1'b0;
    check_reset_state("after a 200 ns EN high pulse across an edge");
    repeat (12) @(posedge clk);
    #2;
    if (dut.smp !== 1'b0 || done !== 1'b0)
      fail("a conversion started after a short EN high pulse");

    // Last conversion after the pulses
    test_case = "conversion after the pulses";
    after_rising_edge(10.0);
    vin = 0.3;
    en = 1'b1;
    check_first_conversion("after the short pulses");

    $display("sar_logic_tb: conversions checked %0d", conversions);
    $display("sar_logic_tb: failures %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(TIME_LIMIT);
    fail("simulation time limit reached");
    $display("sar_logic_tb: failures %0d", failures);
    $fatal(1, "sar_logic_tb: time limit");
  end

endmodule
