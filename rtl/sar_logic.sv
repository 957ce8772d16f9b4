// SAR control logic

module sar_logic (
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  output logic       smpt,
  output logic       smp,
  output logic [7:0] dac,
  output logic       dec,
  output logic [7:0] dout,
  output logic       done
);

  localparam logic [3:0] LAST_CYCLE = 4'd9;

  logic       en_meta;
  logic       busy;
  logic [3:0] cycle;
  logic       top_hold;
  logic       top_release;
  logic [3:0] next_cycle;
  logic       next_busy;
  logic [2:0] trial_bit;

  // First synchroniser stage; the state registers below are the second
  always_ff @(posedge clk or negedge en)
    if (!en) en_meta <= 1'b0;
    else     en_meta <= 1'b1;

  // Cycle counter
  always_comb begin
    next_busy  = busy | en_meta;
    next_cycle = !busy ? 4'd0 : (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
  end

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      busy  <= 1'b0;
      cycle <= 4'd0;
    end else begin
      busy  <= next_busy;
      cycle <= next_busy ? next_cycle : 4'd0;
    end

  // Sampling and decision phases
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      smp      <= 1'b0;
      top_hold <= 1'b1;
      dec      <= 1'b0;
    end else begin
      smp      <= next_busy && next_cycle <= 4'd1;
      top_hold <= !next_busy || next_cycle <= 4'd1;
      dec      <= next_busy && next_cycle >= 4'd2;
    end

  // Release the top plates at F1, a quarter period before the bottom plates leave VIN
  always_ff @(negedge clk or negedge en)
    if (!en) top_release <= 1'b0;
    else     top_release <= busy && cycle == 4'd1;

  assign smpt = top_hold & ~top_release;

  // Successive approximation register
  assign trial_bit = 3'(LAST_CYCLE - cycle);

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      dac  <= 8'd0;
      dout <= 8'd0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (busy) begin
        case (cycle)
          4'd1: dac <= 8'b1000_0000;
          LAST_CYCLE: begin
            dout <= {dac[7:1], comp};
            done <= 1'b1;
            dac  <= 8'd0;
          end
          default:
            if (cycle >= 4'd2) begin
              dac[trial_bit]        <= comp;
              dac[trial_bit - 3'd1] <= 1'b1;
            end
        endcase
      end
    end

endmodule
