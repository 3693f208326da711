// -----------------------------------------------------------------------------
// hawq_monitor.sv: window count comparison and slip detection
// -----------------------------------------------------------------------------

module hawq_monitor #(
  parameter int unsigned LengthWidth = 9,
  parameter int unsigned SlipBlank   = 8
) (
  // Clock and reset
  input  logic clk,
  input  logic rst_n,

  // Control
  input  logic restart,
  input  logic slip_en,
  input  logic slip_restart,
  input  logic expected,

  // Synchronised marks and detector
  input  logic ref_mark,
  input  logic word_mark,
  input  logic dec_main,

  // Events
  output logic count_fault,
  output logic count_checked,
  output logic slip
);

  localparam int unsigned SlipWindow = 64;
  localparam int unsigned TimerWidth = $clog2(SlipWindow);
  localparam int unsigned BlankWidth = $clog2(SlipBlank + 1);

  localparam logic [TimerWidth-1:0] TimerStart = TimerWidth'(SlipWindow - 1);
  localparam logic [BlankWidth-1:0] BlankStart = BlankWidth'(SlipBlank);

  logic [LengthWidth-1:0] ref_length, word_length;
  logic                   ref_valid, word_valid;
  logic                   ref_update, word_update;

  logic signed [LengthWidth:0] difference;
  logic                        compare;
  logic                        count_fault_d, count_fault_q;
  logic                        checked_d, checked_q;

  logic                  dec_q;
  logic                  unexpected;
  logic [BlankWidth-1:0] blank_d, blank_q;
  logic [TimerWidth-1:0] timer_d, timer_q;
  logic                  slip_d, slip_q;

  // Window meters
  hawq_window_meter #(
    .LengthWidth (LengthWidth)
  ) u_ref_meter (
    .clk     (clk),
    .rst_n   (rst_n),
    .restart (restart),
    .mark    (ref_mark),
    .length  (ref_length),
    .valid   (ref_valid),
    .update  (ref_update)
  );

  hawq_window_meter #(
    .LengthWidth (LengthWidth)
  ) u_word_meter (
    .clk     (clk),
    .rst_n   (rst_n),
    .restart (restart),
    .mark    (word_mark),
    .length  (word_length),
    .valid   (word_valid),
    .update  (word_update)
  );

  // Count comparison
  always_comb begin
    difference    = $signed({1'b0, ref_length}) - $signed({1'b0, word_length});
    compare       = (ref_update || word_update) && ref_valid && word_valid && !restart;
    count_fault_d = compare && (difference >= 2 || difference <= -2);
    checked_d     = restart ? 1'b0 : (checked_q || compare);
  end

  // Slip detection
  always_comb begin
    unexpected = slip_en && (blank_q == '0) && (dec_q != expected);
    slip_d     = 1'b0;
    timer_d    = (timer_q != '0) ? timer_q - 1'b1 : timer_q;
    blank_d    = (blank_q != '0) ? blank_q - 1'b1 : blank_q;

    if (unexpected) begin
      slip_d  = (timer_q != '0);
      timer_d = TimerStart;
    end

    // The decision pipeline still holds the old quadrant for a few cycles
    // after a phase step, so the check is blanked meanwhile.
    if (!slip_en || slip_restart) begin
      slip_d  = 1'b0;
      timer_d = '0;
      blank_d = BlankStart;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_fault_q <= 1'b0;
      checked_q     <= 1'b0;
      dec_q         <= 1'b0;
      blank_q       <= BlankStart;
      timer_q       <= '0;
      slip_q        <= 1'b0;
    end else begin
      count_fault_q <= count_fault_d;
      checked_q     <= checked_d;
      dec_q         <= dec_main;
      blank_q       <= blank_d;
      timer_q       <= timer_d;
      slip_q        <= slip_d;
    end
  end

  assign count_fault   = count_fault_q;
  assign count_checked = checked_q;
  assign slip          = slip_q;

endmodule
