// -----------------------------------------------------------------------------
// cayef_sequencer.sv   Wake-up sequencer of the CAYEF modulator
// -----------------------------------------------------------------------------

module cayef_sequencer #(
  parameter int unsigned BIAS_CYCLES   = 24,
  parameter int unsigned RESET_CYCLES  = 4,
  parameter int unsigned SETTLE_CYCLES = 4
) (
  input  logic clk,
  input  logic pd,
  output logic bias_en,
  output logic clk_en,
  output logic shr,
  output logic ready
);

  localparam int unsigned CLOCKS_ON = BIAS_CYCLES;
  localparam int unsigned RESET_END = BIAS_CYCLES + RESET_CYCLES;
  localparam int unsigned READY_AT  = BIAS_CYCLES + RESET_CYCLES + SETTLE_CYCLES;
  localparam int unsigned WIDTH     = $clog2(READY_AT + 1);

  logic             awake_meta;
  logic             awake;
  logic [WIDTH-1:0] count;

  // pd release synchroniser
  // The first stage may see a runt edge from the pin clock gate as pd falls,
  // so only the second stage is used.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      awake_meta <= 1'b0;
      awake      <= 1'b0;
    end else begin
      awake_meta <= 1'b1;
      awake      <= awake_meta;
    end
  end

  // settle count
  always_ff @(posedge clk or posedge pd) begin
    if (pd)
      count <= '0;
    else if (awake && count != WIDTH'(READY_AT))
      count <= count + 1'b1;
  end

  // registered controls
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      bias_en <= 1'b0;
      clk_en  <= 1'b0;
      shr     <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= awake;
      clk_en  <= awake && count >= WIDTH'(CLOCKS_ON);
      shr     <= awake && count < WIDTH'(RESET_END);
      ready   <= awake && count == WIDTH'(READY_AT);
    end
  end

endmodule
