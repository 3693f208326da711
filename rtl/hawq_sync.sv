// -----------------------------------------------------------------------------
// hawq_sync.sv: synchroniser sampling on the falling clock edge
// -----------------------------------------------------------------------------

module hawq_sync #(
  parameter int unsigned Width = 1
) (
  // Clock and reset
  input  logic             clk,
  input  logic             rst_n,

  // Data
  input  logic [Width-1:0] d,
  output logic [Width-1:0] q
);

  logic [Width-1:0] stage1_q;
  logic [Width-1:0] stage2_q;

  // Every source here is timed by the reference, whose edges sit next to the
  // rising edge of ckl in lock, so the first stage samples on the falling edge.
  // The second stage is on the rising edge, which leaves half a period to
  // resolve metastability and a whole period to the logic that follows.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1_q <= '0;
    end else begin
      stage1_q <= d;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage2_q <= '0;
    end else begin
      stage2_q <= stage1_q;
    end
  end

  assign q = stage2_q;

endmodule
