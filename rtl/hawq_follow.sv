// -----------------------------------------------------------------------------
// hawq_follow.sv: main-ring base code following the replica's integral
// -----------------------------------------------------------------------------

module hawq_follow #(
  parameter int unsigned CodeWidth  = 10,
  parameter int unsigned FracWidth  = 16,
  parameter int unsigned RatioWidth = 8
) (
  // Clock and reset
  input  logic                            clk,
  input  logic                            rst_n,

  // Control
  input  logic                            load,
  input  logic [CodeWidth-1:0]            code_init,
  input  logic [CodeWidth-1:0]            anchor_init,

  // Replica integral and the DAC gain ratio, main over replica codes
  input  logic [CodeWidth+FracWidth-1:0]  integral,
  input  logic [RatioWidth-1:0]           ratio,

  // Main ring's base code
  output logic [CodeWidth-1:0]            code
);

  // The integral's change is taken in sixteenths of an LSB. Eight halvings
  // against the ratio's 6 fraction bits leave the scaled change in quarters,
  // which resolve the hysteresis.
  localparam int unsigned DeltaFrac   = 4;
  localparam int unsigned TargetFrac  = 2;
  localparam int unsigned DeltaWidth  = CodeWidth + 1 + DeltaFrac;
  localparam int unsigned SumWidth    = CodeWidth + 4 + TargetFrac;
  localparam int unsigned StepWidth   = $clog2(RatioWidth);

  localparam logic [CodeWidth-1:0]  CodeReset = CodeWidth'(512);
  localparam logic [CodeWidth-1:0]  CodeMax   = '1;
  localparam logic [StepWidth-1:0]  StepLast  = StepWidth'(RatioWidth - 1);

  // Hysteresis of 0.75 LSB. A move rounds to the target less a quarter LSB,
  // so the code comes to rest 0.25 LSB behind the target and needs half an
  // LSB back before it returns.
  localparam logic signed [SumWidth-1:0] Hysteresis = SumWidth'(3);
  localparam logic signed [SumWidth-1:0] UpRound    = SumWidth'(1);
  localparam logic signed [SumWidth-1:0] DownRound  = SumWidth'(2);

  logic [CodeWidth-1:0]           base_q;
  logic [CodeWidth-1:0]           anchor_q;
  logic [CodeWidth+DeltaFrac-1:0] integral_q;
  logic [StepWidth-1:0]           step_d, step_q;
  logic signed [DeltaWidth-1:0]   delta_d, delta_q;
  logic [RatioWidth-1:0]          ratio_d, ratio_q;
  logic signed [SumWidth-1:0]     sum_d, sum_q;
  logic signed [SumWidth-1:0]     scaled_d, scaled_q;
  logic signed [SumWidth-1:0]     target_d, target_q;
  logic signed [SumWidth-1:0]     up_d, up_q;
  logic signed [SumWidth-1:0]     down_d, down_q;
  logic                           move_up_d, move_up_q;
  logic                           move_down_d, move_down_q;
  logic [CodeWidth-1:0]           code_d, code_q;

  logic signed [SumWidth-1:0]     delta_wide;
  logic signed [SumWidth-1:0]     addend;
  logic signed [SumWidth-1:0]     partial;
  logic signed [SumWidth-1:0]     difference;
  logic signed [SumWidth-1:0]     rounded;
  logic signed [SumWidth-3:0]     rounded_int;
  logic [CodeWidth-1:0]           rounded_sat;

  // Integral change since the anchor, scaled by the ratio
  // The ratio is applied one bit a cycle, lowest first, with the sum halved
  // at each bit, so every adder is as wide as the change. A new change is
  // taken every 8 cycles, which the integral's slew allows.
  assign delta_wide = {{(SumWidth-DeltaWidth){delta_q[DeltaWidth-1]}}, delta_q};
  assign addend     = ratio_q[step_q] ? delta_wide : {SumWidth{1'b0}};
  assign partial    = sum_q + addend;

  always_comb begin
    step_d   = step_q + 1'b1;
    delta_d  = delta_q;
    ratio_d  = ratio_q;
    sum_d    = partial >>> 1;
    scaled_d = scaled_q;
    if (step_q == StepLast) begin
      step_d   = '0;
      delta_d  = $signed({1'b0, integral_q}) - $signed({1'b0, anchor_q, {DeltaFrac{1'b0}}});
      ratio_d  = ratio;
      sum_d    = '0;
      scaled_d = partial >>> 1;
    end
    if (load) begin
      step_d   = '0;
      delta_d  = '0;
      sum_d    = '0;
      scaled_d = '0;
    end
  end

  // Target in quarters of an LSB, and the code's move, a stage each
  assign difference  = target_q - $signed({{(SumWidth-CodeWidth-TargetFrac){1'b0}}, code_q,
                                           {TargetFrac{1'b0}}});
  assign rounded     = move_up_q ? up_q : down_q;
  assign rounded_int = rounded[SumWidth-1:TargetFrac];
  assign rounded_sat = (rounded_int < 0) ? '0 :
                       (rounded_int > $signed({{(SumWidth-CodeWidth-TargetFrac){1'b0}}, CodeMax})) ?
                       CodeMax : rounded_int[CodeWidth-1:0];

  always_comb begin
    target_d    = $signed({{(SumWidth-CodeWidth-TargetFrac){1'b0}}, base_q, {TargetFrac{1'b0}}}) +
                  scaled_q;
    up_d        = target_q + UpRound;
    down_d      = target_q + DownRound;
    move_up_d   = (difference >= Hysteresis);
    move_down_d = (difference <= -Hysteresis);
    code_d      = code_q;
    if (move_up_q || move_down_q) begin
      code_d = rounded_sat;
    end
    // A move waits a cycle after the last, since its difference was taken
    // against the code before it
    if (move_up_q || move_down_q) begin
      move_up_d   = 1'b0;
      move_down_d = 1'b0;
    end
    if (load) begin
      target_d    = $signed({{(SumWidth-CodeWidth-TargetFrac){1'b0}}, code_init, {TargetFrac{1'b0}}});
      move_up_d   = 1'b0;
      move_down_d = 1'b0;
      code_d      = code_init;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      base_q      <= CodeReset;
      anchor_q    <= CodeReset;
      integral_q  <= {CodeReset, {DeltaFrac{1'b0}}};
      step_q      <= '0;
      delta_q     <= '0;
      ratio_q     <= '0;
      sum_q       <= '0;
      scaled_q    <= '0;
      target_q    <= $signed({{(SumWidth-CodeWidth-TargetFrac){1'b0}}, CodeReset, {TargetFrac{1'b0}}});
      up_q        <= '0;
      down_q      <= '0;
      move_up_q   <= 1'b0;
      move_down_q <= 1'b0;
      code_q      <= CodeReset;
    end else begin
      if (load) begin
        base_q     <= code_init;
        anchor_q   <= anchor_init;
        integral_q <= {anchor_init, {DeltaFrac{1'b0}}};
      end else begin
        integral_q <= integral[CodeWidth+FracWidth-1:FracWidth-DeltaFrac];
      end
      step_q      <= step_d;
      delta_q     <= delta_d;
      ratio_q     <= ratio_d;
      sum_q       <= sum_d;
      scaled_q    <= scaled_d;
      target_q    <= target_d;
      up_q        <= up_d;
      down_q      <= down_d;
      move_up_q   <= move_up_d;
      move_down_q <= move_down_d;
      code_q      <= code_d;
    end
  end

  assign code = code_q;

endmodule
