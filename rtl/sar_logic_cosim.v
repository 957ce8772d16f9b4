// SAR logic wrapper for d_cosim

`timescale 1ns / 1ps

module sar_logic_cosim (
  input  logic [2:0]  in,
  output logic [19:0] out
);

  // Keep one vector each way because vlnggen reorders single ports
  sar_logic logic_core (
    .clk  (in[2]),
    .en   (in[1]),
    .comp (in[0]),
    .smpt (out[19]),
    .smp  (out[18]),
    .dec  (out[17]),
    .done (out[16]),
    .dac  (out[15:8]),
    .dout (out[7:0])
  );

endmodule
