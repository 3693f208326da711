// -----------------------------------------------------------------------------
// hawq_bbloop.sv: replica bang-bang loop and main-ring base code
// -----------------------------------------------------------------------------

module hawq_bbloop #(
  // Gains are powers of two in units of 2^-16 LSB of the replica's code
  parameter int unsigned KpShiftTrack = 11,
  parameter int unsigned KiShiftTrack = 2,
  parameter int unsigned KpShiftAcq   = 22,
  parameter int unsigned KiShiftAcq   = 16,
  parameter int unsigned GearCycles   = 64,
  parameter int unsigned GearToggles  = 2,
  parameter int unsigned RunLimit     = 256
) (
  // Clock and reset
  input  logic       clk,
  input  logic       rst_n,

  // Control
  input  logic       load,
  input  logic       acquire,
  input  logic       run,
  input  logic       main_hold,
  input  logic       main_wait,
  input  logic [9:0] code_rep_init,
  input  logic [9:0] code_main_init,

  // Detector, 1 when the replica is early
  input  logic       dec,

  // Codes
  output logic [9:0] code_rep,
  output logic [9:0] code_main,
  output logic       track,
  output logic       slipping
);

  localparam int unsigned CodeWidth   = 10;
  localparam int unsigned FracWidth   = 16;
  localparam int unsigned AccWidth    = CodeWidth + FracWidth;
  localparam int unsigned SumWidth    = AccWidth + 2;
  localparam int unsigned WideWidth   = CodeWidth + 2;
  localparam int unsigned ShiftWidth  = 5;
  localparam int unsigned GearWidth   = $clog2(GearCycles);
  localparam int unsigned ToggleWidth = $clog2(GearToggles + 1);
  localparam int unsigned RunWidth    = $clog2(RunLimit + 1);

  localparam logic [CodeWidth-1:0]   CodeMax   = '1;
  localparam logic [CodeWidth-1:0]   CodeReset = CodeWidth'(512);
  localparam logic [AccWidth-1:0]    AccReset  = {CodeReset, {FracWidth{1'b0}}};
  localparam logic [ShiftWidth-1:0]  KpTrack   = ShiftWidth'(KpShiftTrack);
  localparam logic [ShiftWidth-1:0]  KiTrack   = ShiftWidth'(KiShiftTrack);
  localparam logic [ShiftWidth-1:0]  KpAcq     = ShiftWidth'(KpShiftAcq);
  localparam logic [ShiftWidth-1:0]  KiAcq     = ShiftWidth'(KiShiftAcq);
  localparam logic [GearWidth-1:0]   GearEnd   = GearWidth'(GearCycles - 1);
  localparam logic [ToggleWidth-1:0] ToggleEnd = ToggleWidth'(GearToggles);
  localparam logic [RunWidth-1:0]    RunEnd    = RunWidth'(RunLimit);

  // The proportional step never falls below its tracking value, so the bits
  // below it are constant zero and the adder is shorter.
  localparam logic [SumWidth-1:0]    KpKeep    = {SumWidth{1'b1}} << KpShiftTrack;

  logic                         dec_q;
  logic                         dec_prev_q;
  logic [ToggleWidth-1:0]       toggles_d, toggles_q;
  logic [RunWidth-1:0]          run_length_d, run_length_q;
  logic [AccWidth-1:0]          acc_q;
  logic signed [SumWidth-1:0]   x_d, x_q;
  logic [FracWidth-1:0]         dsm_d, dsm_q;
  logic [CodeWidth-1:0]         code_rep_d, code_rep_q;
  logic [CodeWidth-1:0]         code_main_d, code_main_q;
  logic signed [CodeWidth:0]    offset_d, offset_q;
  logic [ShiftWidth-1:0]        kp_shift_d, kp_shift_q;
  logic [ShiftWidth-1:0]        ki_shift_d, ki_shift_q;
  logic [GearWidth-1:0]         gear_count_d, gear_count_q;

  logic                         tracking;
  logic                         toggled;
  logic signed [SumWidth-1:0]   kp_delta_d, kp_delta_q;
  logic signed [WideWidth-1:0]  x_int_d, x_int_q;
  logic                         carry_d, carry_q;
  logic signed [SumWidth-1:0]   acc_wide;
  logic [CodeWidth-1:0]         acc_int;
  logic signed [SumWidth-1:0]   x_next;
  logic [FracWidth:0]           dsm_sum;
  logic [FracWidth-1:0]         dsm_frac;
  logic signed [WideWidth-1:0]  dsm_code;
  logic [CodeWidth-1:0]         dsm_code_sat;
  logic signed [WideWidth-1:0]  round_code;
  logic [CodeWidth-1:0]         round_code_sat;
  logic signed [WideWidth-1:0]  main_sum;
  logic [CodeWidth-1:0]         main_sum_sat;
  logic signed [CodeWidth:0]    main_offset;
  logic signed [CodeWidth:0]    init_offset;

  assign tracking = (kp_shift_q == KpTrack) && (ki_shift_q == KiTrack);
  assign toggled  = dec_q ^ dec_prev_q;
  assign acc_wide = $signed({2'b00, acc_q});
  assign acc_int  = acc_q[AccWidth-1:FracWidth];

  // Integral path
  hawq_integral #(
    .CodeWidth (CodeWidth),
    .FracWidth (FracWidth),
    .MinShift  (KiShiftTrack)
  ) u_integral (
    .clk       (clk),
    .rst_n     (rst_n),
    .load      (load),
    .load_code (code_rep_init),
    .run       (run),
    .shift     (ki_shift_q),
    .down      (dec),
    .value     (acc_q)
  );

  // Proportional path, added ahead of the modulator. Its signed step is
  // registered ahead of the adder, and -2^k is all ones shifted left by k, so
  // no adder is needed to negate it.
  assign kp_delta_d = KpKeep & (dec ? {SumWidth{1'b1}} << kp_shift_q
                                    : SumWidth'(1) << kp_shift_q);
  assign x_next     = acc_wide + kp_delta_q;

  // First-order delta-sigma modulator, with its carry added a cycle later
  assign dsm_sum      = {1'b0, dsm_q} + {1'b0, x_q[FracWidth-1:0]};
  assign dsm_frac     = dsm_sum[FracWidth-1:0];
  assign carry_d      = load ? 1'b0 : dsm_sum[FracWidth];
  assign x_int_d      = load ? $signed({2'b00, code_rep_init})
                             : $signed(x_q[SumWidth-1:FracWidth]);
  assign dsm_code     = x_int_q + $signed({{(WideWidth-1){1'b0}}, carry_q});
  assign dsm_code_sat = dsm_code[WideWidth-1] ? '0      :
                        dsm_code[CodeWidth]   ? CodeMax : dsm_code[CodeWidth-1:0];

  // Held code, the integral rounded to the nearest LSB
  assign round_code     = $signed({2'b00, acc_int}) +
                          $signed({{(WideWidth-1){1'b0}}, acc_q[FracWidth-1]});
  assign round_code_sat = round_code[CodeWidth] ? CodeMax : round_code[CodeWidth-1:0];

  // Base code of the main ring
  assign main_sum     = $signed({2'b00, acc_int}) + offset_q;
  assign main_sum_sat = main_sum[WideWidth-1] ? '0      :
                        main_sum[CodeWidth]   ? CodeMax : main_sum[CodeWidth-1:0];
  assign main_offset  = $signed({1'b0, code_main_q}) - $signed({1'b0, acc_int});
  assign init_offset  = $signed({1'b0, code_main_init}) - $signed({1'b0, code_rep_init});

  always_comb begin
    // Gear shift from acquisition to tracking gains. A gear is left only once
    // the decision has toggled, so the gains never drop before the phase is
    // caught.
    kp_shift_d   = kp_shift_q;
    ki_shift_d   = ki_shift_q;
    gear_count_d = gear_count_q;
    toggles_d    = toggles_q;
    if (run && !tracking) begin
      gear_count_d = gear_count_q + 1'b1;
      if (toggled && toggles_q != ToggleEnd) begin
        toggles_d = toggles_q + 1'b1;
      end
      if (gear_count_q == GearEnd) begin
        gear_count_d = '0;
        toggles_d    = '0;
        if (toggles_q == ToggleEnd) begin
          if (kp_shift_q > KpTrack) begin
            kp_shift_d = kp_shift_q - 1'b1;
          end
          if (ki_shift_q > KiTrack) begin
            ki_shift_d = ki_shift_q - 1'b1;
          end
        end
      end
    end
    if (acquire) begin
      kp_shift_d   = KpAcq;
      ki_shift_d   = KiAcq;
      gear_count_d = '0;
      toggles_d    = '0;
    end

    // Longest run of equal decisions, which a slipping replica makes long
    if (!run || toggled) begin
      run_length_d = '0;
    end else if (run_length_q != RunEnd) begin
      run_length_d = run_length_q + 1'b1;
    end else begin
      run_length_d = run_length_q;
    end

    // Loop running, or frozen with the code held
    x_d = x_next;
    if (run) begin
      dsm_d      = dsm_frac;
      code_rep_d = dsm_code_sat;
    end else begin
      dsm_d      = dsm_q;
      code_rep_d = round_code_sat;
    end

    // While the main ring's code is held, the offset follows the integral so
    // that the code resumes from where it was held.
    // During the first acquisition after a preset the main ring's code waits
    // with its preset offset, so that it takes the acquired integral change
    // in one step once the replica tracks, and never the acquisition swing.
    if (main_hold) begin
      code_main_d = code_main_q;
      offset_d    = main_offset;
    end else if (main_wait) begin
      code_main_d = code_main_q;
      offset_d    = offset_q;
    end else begin
      code_main_d = main_sum_sat;
      offset_d    = offset_q;
    end

    if (load) begin
      x_d          = $signed({2'b00, code_rep_init, {FracWidth{1'b0}}});
      dsm_d        = '0;
      code_rep_d   = code_rep_init;
      code_main_d  = code_main_init;
      offset_d     = init_offset;
      kp_shift_d   = KpAcq;
      ki_shift_d   = KiAcq;
      gear_count_d = '0;
      toggles_d    = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dec_q        <= 1'b0;
      dec_prev_q   <= 1'b0;
      kp_delta_q   <= '0;
      x_int_q      <= $signed({2'b00, CodeReset});
      carry_q      <= 1'b0;
      toggles_q    <= '0;
      run_length_q <= '0;
      x_q          <= $signed({2'b00, AccReset});
      dsm_q        <= '0;
      code_rep_q   <= CodeReset;
      code_main_q  <= CodeReset;
      offset_q     <= '0;
      kp_shift_q   <= KpAcq;
      ki_shift_q   <= KiAcq;
      gear_count_q <= '0;
    end else begin
      dec_q        <= dec;
      dec_prev_q   <= dec_q;
      kp_delta_q   <= kp_delta_d;
      x_int_q      <= x_int_d;
      carry_q      <= carry_d;
      toggles_q    <= toggles_d;
      run_length_q <= run_length_d;
      x_q          <= x_d;
      dsm_q        <= dsm_d;
      code_rep_q   <= code_rep_d;
      code_main_q  <= code_main_d;
      offset_q     <= offset_d;
      kp_shift_q   <= kp_shift_d;
      ki_shift_q   <= ki_shift_d;
      gear_count_q <= gear_count_d;
    end
  end

  assign code_rep  = code_rep_q;
  assign code_main = code_main_q;
  assign track     = tracking;
  assign slipping  = (run_length_q == RunEnd);

endmodule
