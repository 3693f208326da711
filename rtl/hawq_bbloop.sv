// -----------------------------------------------------------------------------
// hawq_bbloop.sv: replica frequency and bang-bang phase loop
// -----------------------------------------------------------------------------

module hawq_bbloop #(
  // Gains are powers of two in units of 2^-16 LSB of the replica's code
  parameter int unsigned KpShiftTrack = 18,
  parameter int unsigned KiShiftTrack = 9,
  parameter int unsigned KpShiftAcq   = 19,
  parameter int unsigned KiShiftAcq   = 14,
  parameter int unsigned FreqShift    = 21,
  parameter int unsigned GearCycles   = 64,
  parameter int unsigned GearToggles  = 2,
  parameter int unsigned LengthWidth  = 10
) (
  // Clock and reset
  input  logic                          clk,
  input  logic                          rst_n,

  // Control
  input  logic                          load,
  input  logic                          acquire,
  input  logic                          run,
  input  logic [9:0]                    code_rep_init,

  // Detector, 1 when the replica is early
  input  logic                          dec,

  // Reference window count, ckl cycles over the window's edges
  input  logic signed [LengthWidth:0]   freq_error,
  input  logic                          freq_update,
  input  logic                          freq_ok,

  // Code and state
  output logic [9:0]                    code_rep,
  output logic [25:0]                   integral,
  output logic                          gains_track,
  output logic                          track,
  output logic                          slipping,
  output logic                          toggle
);

  localparam int unsigned CodeWidth   = 10;
  localparam int unsigned FracWidth   = 16;
  localparam int unsigned AccWidth    = CodeWidth + FracWidth;
  localparam int unsigned SumWidth    = AccWidth + 2;
  localparam int unsigned WideWidth   = CodeWidth + 2;
  localparam int unsigned ShiftWidth  = 5;
  localparam int unsigned BurstWidth  = 4;
  localparam int unsigned GearWidth   = $clog2(GearCycles);
  localparam int unsigned ToggleWidth = $clog2(GearToggles + 1);

  localparam logic [CodeWidth-1:0]   CodeMax   = '1;
  localparam logic [CodeWidth-1:0]   CodeReset = CodeWidth'(512);
  localparam logic [AccWidth-1:0]    AccReset  = {CodeReset, {FracWidth{1'b0}}};
  localparam logic [ShiftWidth-1:0]  KpTrack   = ShiftWidth'(KpShiftTrack);
  localparam logic [ShiftWidth-1:0]  KiTrack   = ShiftWidth'(KiShiftTrack);
  localparam logic [ShiftWidth-1:0]  KpAcq     = ShiftWidth'(KpShiftAcq);
  localparam logic [ShiftWidth-1:0]  KiAcq     = ShiftWidth'(KiShiftAcq);
  localparam logic [ShiftWidth-1:0]  KiFreq    = ShiftWidth'(FreqShift);
  localparam logic [ShiftWidth-1:0]  KiFine    = ShiftWidth'(FreqShift - 2);
  localparam logic [BurstWidth-1:0]  BurstMax  = '1;
  localparam logic [GearWidth-1:0]   GearEnd   = GearWidth'(GearCycles - 1);
  localparam logic [ToggleWidth-1:0] ToggleEnd = ToggleWidth'(GearToggles);

  // The proportional step never falls below its tracking value, so the bits
  // below it are constant zero and the adder is shorter.
  localparam logic [SumWidth-1:0]    KpKeep    = {SumWidth{1'b1}} << KpShiftTrack;

  logic                         dec_q;
  logic                         dec_prev_q;
  logic [ToggleWidth-1:0]       toggles_d, toggles_q;
  logic [AccWidth-1:0]          acc_q;
  logic signed [SumWidth-1:0]   x_d, x_q;
  logic [FracWidth-1:0]         dsm_d, dsm_q;
  logic [CodeWidth-1:0]         code_rep_d, code_rep_q;
  logic [ShiftWidth-1:0]        kp_shift_d, kp_shift_q;
  logic [ShiftWidth-1:0]        ki_shift_d, ki_shift_q;
  logic [GearWidth-1:0]         gear_count_d, gear_count_q;

  logic                         freq_mode_d, freq_mode_q;
  logic                         freq_mode_prev_q;
  logic                         zero_d, zero_q;
  logic [BurstWidth-1:0]        burst_d, burst_q;
  logic                         burst_run_q;
  logic                         burst_down_d, burst_down_q;
  logic [ShiftWidth-1:0]        burst_shift_d, burst_shift_q;
  logic [LengthWidth:0]         error_size;
  logic                         error_large;
  logic                         error_fast;
  logic [BurstWidth-1:0]        error_burst;

  logic                         tracking;
  logic                         slip_d, slip_q;
  logic                         toggled;
  logic                         int_run;
  logic [ShiftWidth-1:0]        int_shift;
  logic                         int_down;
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

  assign tracking = (kp_shift_q == KpTrack) && (ki_shift_q == KiTrack) && !freq_mode_q;
  assign toggled  = dec_q ^ dec_prev_q;
  assign acc_wide = $signed({2'b00, acc_q});
  assign acc_int  = acc_q[AccWidth-1:FracWidth];

  // Integral path
  // The integrator takes its step size and sign a cycle ahead of the step,
  // so the step is gated by the mode of the cycle before.
  assign int_run   = freq_mode_prev_q ? (run && burst_run_q) : run;
  assign int_shift = freq_mode_q ? burst_shift_q : ki_shift_q;
  assign int_down  = freq_mode_q ? burst_down_q : dec;

  hawq_integral #(
    .CodeWidth (CodeWidth),
    .FracWidth (FracWidth),
    .MinShift  (KiShiftTrack)
  ) u_integral (
    .clk       (clk),
    .rst_n     (rst_n),
    .load      (load),
    .load_code (code_rep_init),
    .run       (int_run),
    .shift     (int_shift),
    .down      (int_down),
    .value     (acc_q)
  );

  // Proportional path, added ahead of the modulator. Its signed step is
  // registered ahead of the adder, and -2^k is all ones shifted left by k, so
  // no adder is needed to negate it. The step registered at a load would
  // carry the gain before the load, so none is taken there.
  assign kp_delta_d = (freq_mode_q || load) ? '0 :
                      KpKeep & (dec ? {SumWidth{1'b1}} << kp_shift_q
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

  // Window count error
  assign error_size  = freq_error[LengthWidth] ? (LengthWidth+1)'(-freq_error)
                                               : (LengthWidth+1)'(freq_error);
  assign error_large = (error_size >= 2);
  assign error_fast  = freq_error[LengthWidth];
  assign error_burst = (error_size > (LengthWidth+1)'(BurstMax)) ? BurstMax
                                                                : error_size[BurstWidth-1:0];

  always_comb begin
    kp_shift_d   = kp_shift_q;
    ki_shift_d   = ki_shift_q;
    gear_count_d = gear_count_q;
    toggles_d    = toggles_q;
    freq_mode_d  = freq_mode_q;
    zero_d       = zero_q;
    burst_d      = (run && burst_q != '0) ? burst_q - 1'b1 : burst_q;
    burst_down_d  = burst_down_q;
    burst_shift_d = burst_shift_q;

    // Frequency acquisition
    // A window off by two counts or more steps the integral against the
    // error, one burst a window, until two windows in a row read exactly
    // their edge count. The phase loop then acquires in its high gains. A
    // window one count off takes a quarter step, since a full step is half a
    // count and would keep the error reading one count either way. During
    // phase acquisition a window one count off also returns here, because a
    // replica that far off beats through its phase faster than the
    // acquisition's proportional step can hold it.
    if (run && freq_update && (freq_mode_q || error_large || (!tracking && error_size != '0))) begin
      freq_mode_d   = 1'b1;
      zero_d        = 1'b0;
      burst_down_d  = !error_fast;
      burst_shift_d = error_large ? KiFreq : KiFine;
      if (error_size == '0) begin
        zero_d  = 1'b1;
        burst_d = '0;
        if (zero_q && freq_mode_q) begin
          freq_mode_d = 1'b0;
          zero_d      = 1'b0;
        end
      end else begin
        burst_d = error_burst;
      end
    end

    // Gear shift from acquisition to tracking gains. A gear is left only once
    // the decision has toggled and the last window read exactly its edge
    // count, so the gains never drop before the phase is caught.
    if (run && !freq_mode_q && !tracking) begin
      gear_count_d = gear_count_q + 1'b1;
      if (toggled && toggles_q != ToggleEnd) begin
        toggles_d = toggles_q + 1'b1;
      end
      if (gear_count_q == GearEnd) begin
        gear_count_d = '0;
        toggles_d    = '0;
        if (toggles_q == ToggleEnd && freq_ok) begin
          if (kp_shift_q > KpTrack) begin
            kp_shift_d = kp_shift_q - 1'b1;
          end
          if (ki_shift_q > KiTrack) begin
            ki_shift_d = ki_shift_q - 1'b1;
          end
        end
      end
    end
    if (acquire || freq_mode_d) begin
      kp_shift_d   = KpAcq;
      ki_shift_d   = KiAcq;
      gear_count_d = '0;
      toggles_d    = '0;
    end
    if (acquire) begin
      freq_mode_d = 1'b0;
      zero_d      = 1'b0;
      burst_d     = '0;
    end

    // A tracking replica's window count is exact, since the reference's mark
    // is sampled half a period from the locked phase, so any count off is a
    // slip of a whole ckl cycle.
    slip_d = run && tracking && freq_update && (error_size != '0);

    // Loop running, or frozen with the code held
    x_d = x_next;
    if (run) begin
      dsm_d      = dsm_frac;
      code_rep_d = dsm_code_sat;
    end else begin
      dsm_d      = dsm_q;
      code_rep_d = round_code_sat;
    end

    // A preset starts in tracking gains, as the end state of an earlier run
    if (load) begin
      x_d          = $signed({2'b00, code_rep_init, {FracWidth{1'b0}}});
      dsm_d        = '0;
      code_rep_d   = code_rep_init;
      kp_shift_d   = KpTrack;
      ki_shift_d   = KiTrack;
      gear_count_d = '0;
      toggles_d    = '0;
      freq_mode_d  = 1'b0;
      zero_d       = 1'b0;
      burst_d      = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dec_q            <= 1'b0;
      dec_prev_q       <= 1'b0;
      kp_delta_q       <= '0;
      x_int_q          <= $signed({2'b00, CodeReset});
      carry_q          <= 1'b0;
      toggles_q        <= '0;
      slip_q           <= 1'b0;
      x_q              <= $signed({2'b00, AccReset});
      dsm_q            <= '0;
      code_rep_q       <= CodeReset;
      kp_shift_q       <= KpAcq;
      ki_shift_q       <= KiAcq;
      gear_count_q     <= '0;
      freq_mode_q      <= 1'b0;
      freq_mode_prev_q <= 1'b0;
      zero_q           <= 1'b0;
      burst_q          <= '0;
      burst_run_q      <= 1'b0;
      burst_down_q     <= 1'b0;
      burst_shift_q    <= KiFreq;
    end else begin
      dec_q            <= dec;
      dec_prev_q       <= dec_q;
      kp_delta_q       <= kp_delta_d;
      x_int_q          <= x_int_d;
      carry_q          <= carry_d;
      toggles_q        <= toggles_d;
      slip_q           <= slip_d;
      x_q              <= x_d;
      dsm_q            <= dsm_d;
      code_rep_q       <= code_rep_d;
      kp_shift_q       <= kp_shift_d;
      ki_shift_q       <= ki_shift_d;
      gear_count_q     <= gear_count_d;
      freq_mode_q      <= freq_mode_d;
      freq_mode_prev_q <= freq_mode_q;
      zero_q           <= zero_d;
      burst_q          <= burst_d;
      burst_run_q      <= (burst_q != '0);
      burst_down_q     <= burst_down_d;
      burst_shift_q    <= burst_shift_d;
    end
  end

  assign code_rep    = code_rep_q;
  assign integral    = acc_q;
  assign gains_track = tracking;
  assign track       = tracking && freq_ok;
  assign slipping    = slip_q;
  assign toggle      = toggled;

endmodule
