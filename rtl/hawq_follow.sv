// -----------------------------------------------------------------------------
// hawq_follow.sv: main-ring base code following the replica's integral
// -----------------------------------------------------------------------------

module hawq_follow #(
  parameter int unsigned CodeWidth  = 10,
  parameter int unsigned FracWidth  = 16,
  parameter int unsigned RatioWidth = 8,
  parameter int unsigned RatioFrac  = 6,
  parameter int unsigned KeepFrac   = 6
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

  localparam int unsigned DeltaWidth   = CodeWidth + 1 + KeepFrac;
  localparam int unsigned ProductWidth = DeltaWidth + RatioWidth + 1;
  localparam int unsigned Guard        = 4;
  localparam int unsigned TargetWidth  = CodeWidth + Guard + KeepFrac;

  localparam logic [CodeWidth-1:0]   CodeReset = CodeWidth'(512);
  localparam logic [CodeWidth-1:0]   CodeMax   = '1;

  // Hysteresis of 0.75 LSB. A move rounds to the target less a quarter LSB,
  // so the code comes to rest 0.25 LSB behind the target and needs half an
  // LSB back before it returns.
  localparam logic signed [TargetWidth-1:0] Hysteresis = TargetWidth'(3 << (KeepFrac - 2));
  localparam logic signed [TargetWidth-1:0] Quarter    = TargetWidth'(1 << (KeepFrac - 2));

  logic [CodeWidth-1:0]                 base_q;
  logic [CodeWidth-1:0]                 anchor_q;
  logic signed [DeltaWidth-1:0]         delta_d, delta_q;
  logic signed [ProductWidth-1:0]       product_d, product_q;
  logic signed [TargetWidth-1:0]        target_d, target_q;
  logic [CodeWidth-1:0]                 code_d, code_q;

  logic signed [CodeWidth+FracWidth+1:0] delta_full;
  logic signed [CodeWidth+FracWidth+1:0] delta_keep;
  logic signed [ProductWidth-1:0]       product;
  logic signed [ProductWidth-1:0]       scaled;
  logic signed [DeltaWidth-1:0]         delta_next;
  logic signed [TargetWidth-1:0]        step;
  logic signed [TargetWidth-1:0]        code_fixed;
  logic signed [TargetWidth-1:0]        difference;
  logic signed [TargetWidth-1:0]        rounded;
  logic signed [TargetWidth-KeepFrac-1:0] rounded_int;
  logic [CodeWidth-1:0]                 rounded_sat;
  logic                                 move_up;
  logic                                 move_down;

  // Integral change since the anchor, scaled by the ratio
  // The pipeline is flushed by a load, since the integral takes its new value
  // a cycle later.
  assign delta_full = $signed({2'b00, integral}) - $signed({2'b00, anchor_q, {FracWidth{1'b0}}});
  assign delta_keep = delta_full >>> (FracWidth - KeepFrac);
  assign product    = delta_q * $signed({1'b0, ratio});
  assign scaled     = product_q >>> RatioFrac;
  assign delta_next = delta_keep[DeltaWidth-1:0];
  assign step       = scaled[TargetWidth-1:0];

  always_comb begin
    delta_d   = delta_next;
    product_d = product;
    target_d  = $signed({{Guard{1'b0}}, base_q, {KeepFrac{1'b0}}}) + step;
    if (load) begin
      delta_d   = '0;
      product_d = '0;
      target_d  = $signed({{Guard{1'b0}}, code_init, {KeepFrac{1'b0}}});
    end
  end

  // Code with hysteresis, saturated at the DAC's ends
  assign code_fixed = $signed({{Guard{1'b0}}, code_q, {KeepFrac{1'b0}}});
  assign difference = target_q - code_fixed;

  assign move_up     = (difference >= Hysteresis);
  assign move_down   = (difference <= -Hysteresis);
  assign rounded     = move_up ? target_q + Quarter : target_q + Hysteresis - TargetWidth'(1);
  assign rounded_int = rounded[TargetWidth-1:KeepFrac];
  assign rounded_sat = (rounded_int < 0)                                  ? '0      :
                       (rounded_int > $signed({{Guard{1'b0}}, CodeMax})) ? CodeMax :
                                                                            rounded_int[CodeWidth-1:0];

  always_comb begin
    code_d = code_q;
    if (move_up || move_down) begin
      code_d = rounded_sat;
    end
    if (load) begin
      code_d = code_init;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      base_q    <= CodeReset;
      anchor_q  <= CodeReset;
      delta_q   <= '0;
      product_q <= '0;
      target_q  <= $signed({{Guard{1'b0}}, CodeReset, {KeepFrac{1'b0}}});
      code_q    <= CodeReset;
    end else begin
      if (load) begin
        base_q   <= code_init;
        anchor_q <= anchor_init;
      end
      delta_q   <= delta_d;
      product_q <= product_d;
      target_q  <= target_d;
      code_q    <= code_d;
    end
  end

  assign code = code_q;

endmodule
