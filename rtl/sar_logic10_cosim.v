// 10-bit SAR logic wrapper for d_cosim

`timescale 1ns / 1ps

module sar_logic10_cosim (
  input  logic [2:0]  in,
  output logic [23:0] out
);

  // Keep one vector each way because vlnggen reorders single ports
  sar_logic #(.WIDTH(10)) logic_core (
    .clk  (in[2]),
    .en   (in[1]),
    .comp (in[0]),
    .smpt (out[23]),
    .smp  (out[22]),
    .dec  (out[21]),
    .done (out[20]),
    .dac  (out[19:10]),
    .dout (out[9:0])
  );

endmodule
