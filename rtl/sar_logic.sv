// SAR control logic

module sar_logic #(
  parameter int WIDTH = 8
) (
  input  logic             clk,
  input  logic             en,
  input  logic             comp,
  output logic             smpt,
  output logic             smp,
  output logic [WIDTH-1:0] dac,
  output logic             dec,
  output logic [WIDTH-1:0] dout,
  output logic             done
);

  // Two sampling cycles and one decision cycle per bit
  localparam int CYCLE_BITS = $clog2(WIDTH + 2);
  localparam int BIT_BITS   = $clog2(WIDTH);
  localparam logic [CYCLE_BITS-1:0] LAST_CYCLE = CYCLE_BITS'(WIDTH + 1);

  logic                  en_meta;
  logic                  busy;
  logic [CYCLE_BITS-1:0] cycle;
  logic                  top_hold;
  logic                  top_release;
  logic [CYCLE_BITS-1:0] next_cycle;
  logic                  next_busy;
  logic [BIT_BITS-1:0]   trial_bit;

  // First synchroniser stage; the state registers below are the second
  always_ff @(posedge clk or negedge en)
    if (!en) en_meta <= 1'b0;
    else     en_meta <= 1'b1;

  // Cycle counter
  always_comb begin
    next_busy  = busy | en_meta;
    next_cycle = !busy ? '0 : (cycle == LAST_CYCLE) ? '0 : cycle + 1'b1;
  end

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      busy  <= 1'b0;
      cycle <= '0;
    end else begin
      busy  <= next_busy;
      cycle <= next_busy ? next_cycle : '0;
    end

  // Sampling and decision phases
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      smp      <= 1'b0;
      top_hold <= 1'b1;
      dec      <= 1'b0;
    end else begin
      smp      <= next_busy && next_cycle <= 1;
      top_hold <= !next_busy || next_cycle <= 1;
      dec      <= next_busy && next_cycle >= 2;
    end

  // Release the top plates at F1, a quarter period before the bottom plates leave VIN
  always_ff @(negedge clk or negedge en)
    if (!en) top_release <= 1'b0;
    else     top_release <= busy && cycle == 1;

  assign smpt = top_hold & ~top_release;

  // Successive approximation register
  assign trial_bit = BIT_BITS'(LAST_CYCLE - cycle);

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      dac  <= '0;
      dout <= '0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (busy) begin
        case (cycle)
          CYCLE_BITS'(1): dac <= {1'b1, {(WIDTH - 1){1'b0}}};
          LAST_CYCLE: begin
            dout <= {dac[WIDTH-1:1], comp};
            done <= 1'b1;
            dac  <= '0;
          end
          default:
            if (cycle >= 2) begin
              dac[trial_bit]        <= comp;
              dac[trial_bit - 1'b1] <= 1'b1;
            end
        endcase
      end
    end

endmodule
