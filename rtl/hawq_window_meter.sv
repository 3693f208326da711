// -----------------------------------------------------------------------------
// hawq_window_meter.sv: ckl cycles between synchronised window marks
// -----------------------------------------------------------------------------

module hawq_window_meter #(
  parameter int unsigned LengthWidth = 10
) (
  // Clock and reset
  input  logic                   clk,
  input  logic                   rst_n,

  // Synchronised mark and its timeout
  input  logic                   mark,
  input  logic [LengthWidth-1:0] limit,

  // Measured window
  output logic [LengthWidth-1:0] length,
  output logic                   valid,
  output logic                   update,
  output logic                   seen,
  output logic                   late
);

  localparam logic [LengthWidth-1:0] LengthMax = '1;

  logic                   mark_q;
  logic                   mark_prev_q;
  logic                   edge_seen;
  logic [LengthWidth-1:0] count_d, count_q;
  logic [LengthWidth-1:0] length_d, length_q;
  logic                   started_d, started_q;
  logic                   valid_d, valid_q;
  logic                   update_d, update_q;
  logic                   late_d, late_q;
  logic                   seen_q;

  assign edge_seen = mark_q ^ mark_prev_q;

  always_comb begin
    count_d   = (count_q == LengthMax) ? count_q : count_q + 1'b1;
    length_d  = length_q;
    started_d = started_q;
    valid_d   = valid_q;
    update_d  = 1'b0;
    late_d    = late_q || (started_q && count_q >= limit);

    // A window that ran past its limit is not measured, but the last good
    // length is kept, since it sets the limit of the next window.
    if (edge_seen) begin
      count_d   = LengthWidth'(1);
      started_d = 1'b1;
      late_d    = 1'b0;
      if (started_q && !late_q) begin
        length_d = count_q;
        valid_d  = 1'b1;
        update_d = 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mark_q      <= 1'b0;
      mark_prev_q <= 1'b0;
      count_q     <= '0;
      length_q    <= '0;
      started_q   <= 1'b0;
      valid_q     <= 1'b0;
      update_q    <= 1'b0;
      late_q      <= 1'b0;
      seen_q      <= 1'b0;
    end else begin
      mark_q      <= mark;
      mark_prev_q <= mark_q;
      count_q     <= count_d;
      length_q    <= length_d;
      started_q   <= started_d;
      valid_q     <= valid_d;
      update_q    <= update_d;
      late_q      <= late_d;
      seen_q      <= edge_seen;
    end
  end

  assign length = length_q;
  assign valid  = valid_q;
  assign update = update_q;
  assign seen   = seen_q;
  assign late   = late_q;

endmodule
