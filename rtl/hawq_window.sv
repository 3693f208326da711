// -----------------------------------------------------------------------------
// hawq_window.sv: 64-edge window counter with a toggle mark
// -----------------------------------------------------------------------------

module hawq_window (
  // Clock and reset
  input  logic clk,
  input  logic rst_n,

  // Window end, toggles once every 64 edges
  output logic mark
);

  localparam int unsigned CountWidth = 6;

  logic [CountWidth-1:0] count_d, count_q;
  logic                  mark_d, mark_q;

  always_comb begin
    count_d = count_q + 1'b1;
    mark_d  = (&count_q) ? ~mark_q : mark_q;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_q <= '0;
      mark_q  <= 1'b0;
    end else begin
      count_q <= count_d;
      mark_q  <= mark_d;
    end
  end

  assign mark = mark_q;

endmodule
