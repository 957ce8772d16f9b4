// SAR logic reset test

`timescale 1ns / 1ps

module sar_logic_reset_tb;

  localparam int WIDTH = 20;

  // One copy with CLK held low and EN falling from high, one with CLK held
  // high and EN falling from unknown; neither sees a clock edge
  logic en_high;
  logic en_unknown;
  logic comp;

  wire [WIDTH-1:0] low_clock_outputs;
  wire [WIDTH-1:0] high_clock_outputs;

  sar_logic low_clock (
    .clk  (1'b0),
    .en   (en_high),
    .comp (comp),
    .smpt (low_clock_outputs[19]),
    .smp  (low_clock_outputs[18]),
    .dec  (low_clock_outputs[17]),
    .done (low_clock_outputs[16]),
    .dac  (low_clock_outputs[15:8]),
    .dout (low_clock_outputs[7:0])
  );

  sar_logic high_clock (
    .clk  (1'b1),
    .en   (en_unknown),
    .comp (comp),
    .smpt (high_clock_outputs[19]),
    .smp  (high_clock_outputs[18]),
    .dec  (high_clock_outputs[17]),
    .done (high_clock_outputs[16]),
    .dac  (high_clock_outputs[15:8]),
    .dout (high_clock_outputs[7:0])
  );

  function automatic int count_unknown(input logic [WIDTH-1:0] bits);
    int count;
    count = 0;
    for (int i = 0; i < WIDTH; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
    return count;
  endfunction

  int unknown_before;
  int unknown;

  initial begin
    // Hold EN high with every register unknown
    comp = 1'bx;
    en_high = 1'b1;
    #5;
    unknown_before = count_unknown(low_clock_outputs) + count_unknown(high_clock_outputs);
    $display("sar_logic_reset_tb: %0d of %0d output bits unknown before EN falls", unknown_before, 2 * WIDTH);
    if (unknown_before == 0)
      $fatal(1, "sar_logic_reset_tb: the registers did not start unknown");

    // Drop EN and count again before any clock edge
    en_high = 1'b0;
    en_unknown = 1'b0;
    #5;
    unknown = count_unknown(low_clock_outputs) + count_unknown(high_clock_outputs);
    for (int i = 0; i < WIDTH; i++) begin
      if (low_clock_outputs[i] !== 1'b0 && low_clock_outputs[i] !== 1'b1)
        $display("UNKNOWN output bit %0d with CLK low: %b", i, low_clock_outputs[i]);
      if (high_clock_outputs[i] !== 1'b0 && high_clock_outputs[i] !== 1'b1)
        $display("UNKNOWN output bit %0d with CLK high: %b", i, high_clock_outputs[i]);
    end
    $display("sar_logic_reset_tb: unknown outputs %0d", unknown);
    $finish;
  end

endmodule
