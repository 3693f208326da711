// -----------------------------------------------------------------------------
// hawq_monitor.sv: window counts, mark timeouts and slip detection
// -----------------------------------------------------------------------------

module hawq_monitor #(
  parameter int unsigned LengthWidth  = 10,
  parameter int unsigned WindowEdges  = 64,
  parameter int unsigned SlipWindow   = 64,
  parameter int unsigned SlipBlank    = 8
) (
  // Clock and reset
  input  logic                   clk,
  input  logic                   rst_n,

  // Control
  input  logic                   tracking,
  input  logic                   slip_en,
  input  logic                   slip_restart,
  input  logic                   expected,

  // Synchronised marks and detector
  input  logic                   ref_mark,
  input  logic                   word_mark,
  input  logic                   dec_main,

  // Replica against the reference
  output logic signed [LengthWidth:0] freq_error,
  output logic                   freq_update,
  output logic                   freq_ok,
  output logic                   ref_update,
  output logic                   ref_seen,
  output logic                   ref_late,

  // Main ring against the reference
  output logic                   compare,
  output logic                   count_fault,
  output logic                   word_late,

  // Main ring slips
  output logic                   slip
);

  localparam int unsigned TimerWidth = $clog2(SlipWindow);
  localparam int unsigned BlankWidth = $clog2(SlipBlank + 1);
  localparam int unsigned WideWidth  = LengthWidth + 2;

  localparam logic [LengthWidth-1:0] LengthMax  = '1;
  localparam logic [WideWidth-1:0]   WideMax    = WideWidth'(LengthMax);
  localparam logic [TimerWidth-1:0]  TimerStart = TimerWidth'(SlipWindow - 1);
  localparam logic [BlankWidth-1:0]  BlankStart = BlankWidth'(SlipBlank);

  logic [LengthWidth-1:0] ref_length, word_length;
  logic [LengthWidth-1:0] ref_limit_d, ref_limit_q;
  logic [LengthWidth-1:0] word_limit_d, word_limit_q;
  logic                   ref_valid, word_valid;
  logic                   word_update;
  logic [WideWidth-1:0]   ref_limit_wide, word_limit_wide;

  logic signed [LengthWidth:0] difference;
  logic signed [LengthWidth:0] error;
  logic                        compare_d, compare_q;
  logic                        count_fault_d, count_fault_q;
  logic                        freq_ok_d, freq_ok_q;

  logic                  dec_q;
  logic                  unexpected;
  logic [BlankWidth-1:0] blank_d, blank_q;
  logic [TimerWidth-1:0] timer_d, timer_q;
  logic                  slip_d, slip_q;

  // Mark timeouts
  // A reference window may run two cycles past the last one while the codes
  // are steady. During acquisition the code steps move ckl by up to a
  // quarter of a window, so the limit is widened by as much. The limits are
  // registered, a cycle behind the lengths they come from.
  always_comb begin
    ref_limit_wide = WideWidth'(ref_length) + WideWidth'(2);
    if (!tracking) begin
      ref_limit_wide = ref_limit_wide + WideWidth'(ref_length >> 2);
    end
    word_limit_wide = WideWidth'(ref_length) << 1;
    if (!ref_valid || ref_limit_wide > WideMax) begin
      ref_limit_wide = WideMax;
    end
    if (!ref_valid || word_limit_wide > WideMax) begin
      word_limit_wide = WideMax;
    end
  end

  assign ref_limit_d  = ref_limit_wide[LengthWidth-1:0];
  assign word_limit_d = word_limit_wide[LengthWidth-1:0];

  // Window meters
  hawq_window_meter #(
    .LengthWidth (LengthWidth)
  ) u_ref_meter (
    .clk     (clk),
    .rst_n   (rst_n),
    .mark    (ref_mark),
    .limit   (ref_limit_q),
    .length  (ref_length),
    .valid   (ref_valid),
    .update  (ref_update),
    .seen    (ref_seen),
    .late    (ref_late)
  );

  hawq_window_meter #(
    .LengthWidth (LengthWidth)
  ) u_word_meter (
    .clk     (clk),
    .rst_n   (rst_n),
    .mark    (word_mark),
    .limit   (word_limit_q),
    .length  (word_length),
    .valid   (word_valid),
    .update  (word_update),
    .seen    (),
    .late    (word_late)
  );

  // Replica frequency, ckl cycles per window against its edges
  always_comb begin
    error     = $signed({1'b0, ref_length}) - $signed((LengthWidth+1)'(WindowEdges));
    freq_ok_d = freq_ok_q;
    if (ref_late) begin
      freq_ok_d = 1'b0;
    end else if (ref_update) begin
      freq_ok_d = (error == 0);
    end
  end

  // Count comparison, made whenever either window ends
  always_comb begin
    difference    = $signed({1'b0, ref_length}) - $signed({1'b0, word_length});
    compare_d     = (ref_update || word_update) && ref_valid && word_valid &&
                    !ref_late && !word_late;
    count_fault_d = compare_d && (difference >= 2 || difference <= -2);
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
      ref_limit_q   <= LengthMax;
      word_limit_q  <= LengthMax;
      compare_q     <= 1'b0;
      count_fault_q <= 1'b0;
      freq_ok_q     <= 1'b0;
      dec_q         <= 1'b0;
      blank_q       <= BlankStart;
      timer_q       <= '0;
      slip_q        <= 1'b0;
    end else begin
      ref_limit_q   <= ref_limit_d;
      word_limit_q  <= word_limit_d;
      compare_q     <= compare_d;
      count_fault_q <= count_fault_d;
      freq_ok_q     <= freq_ok_d;
      dec_q         <= dec_main;
      blank_q       <= blank_d;
      timer_q       <= timer_d;
      slip_q        <= slip_d;
    end
  end

  assign freq_error  = error;
  assign freq_update = ref_update;
  assign freq_ok     = freq_ok_q && !ref_late;
  assign compare     = compare_q;
  assign count_fault = count_fault_q;
  assign slip        = slip_q;

endmodule
