// -----------------------------------------------------------------------------
// hawq_integral.sv: saturating power-of-two integrator with a pipelined carry
// -----------------------------------------------------------------------------

module hawq_integral #(
  parameter int unsigned CodeWidth = 10,
  parameter int unsigned FracWidth = 16,
  parameter int unsigned MinShift  = 2
) (
  // Clock and reset
  input  logic                              clk,
  input  logic                              rst_n,

  // Control
  input  logic                              load,
  input  logic [CodeWidth-1:0]              load_code,
  input  logic                              run,
  input  logic [4:0]                        shift,
  input  logic                              down,

  // Integral, code and fraction
  output logic [CodeWidth+FracWidth-1:0]    value
);

  localparam int unsigned AccWidth  = CodeWidth + FracWidth;
  localparam int unsigned LowWidth  = AccWidth / 2;
  localparam int unsigned HighWidth = AccWidth - LowWidth;
  localparam int unsigned Levels    = $clog2(HighWidth);

  localparam logic [AccWidth-1:0]  AccReset = {CodeWidth'(512), {FracWidth{1'b0}}};
  localparam logic [AccWidth-1:0]  Keep     = {AccWidth{1'b1}} << MinShift;
  localparam logic [HighWidth-1:0] HighAll  = '1;

  // Prefix AND, a Kogge-Stone tree: bit i is the AND of bits 0 to i
  function automatic logic [HighWidth-1:0] prefix_and(logic [HighWidth-1:0] bits);
    logic [HighWidth-1:0] level_bits;
    level_bits = bits;
    for (int level = 0; level < Levels; level++) begin
      for (int i = HighWidth - 1; i >= (1 << level); i--) begin
        level_bits[i] = level_bits[i] & level_bits[i - (1 << level)];
      end
    end
    return level_bits;
  endfunction

  logic [LowWidth-1:0]  low_d, low_q;
  logic [HighWidth-1:0] high_d, high_q;
  logic [LowWidth-1:0]  low_mask_d, low_mask_q;
  logic [HighWidth-1:0] high_mask_d, high_mask_q;
  logic                 low_up_q;
  logic                 high_up_d, high_up_q;
  logic                 pending_d, pending_q;

  logic [AccWidth-1:0]  step_mask;
  logic [LowWidth-1:0]  step_low;
  logic [HighWidth-1:0] step_high;
  logic [HighWidth-1:0] low_prefix;
  logic [HighWidth-1:0] high_prefix;
  logic [LowWidth-1:0]  low_toggle;
  logic [HighWidth-1:0] high_toggle;
  logic                 low_wrap;
  logic                 high_limit;
  logic                 carry;

  // Each half counts up or down from the bit of its step, and a bit toggles
  // when every bit below it, from the step up, passes the carry on.
  assign low_prefix  = prefix_and(HighWidth'((low_up_q ? low_q : ~low_q) | ~low_mask_q));
  assign high_prefix = prefix_and((high_up_q ? high_q : ~high_q) | ~high_mask_q);
  assign low_wrap    = (|low_mask_q) && low_prefix[LowWidth-1];
  assign high_limit  = (|high_mask_q) && high_prefix[HighWidth-1];

  // The low half wraps into the high half through a carry registered for one
  // cycle.
  assign carry = run && low_wrap;

  // The high half holds when a step or carry would take it past its limit.
  // Every bit from its step up is then at the rail, so the integer part
  // saturates exactly at 0 or the full code while the low half may still
  // wrap below it, and no multiplexer follows the tree.
  assign low_toggle  = low_mask_q & {LowWidth{run}} & {low_prefix[LowWidth-2:0], 1'b1};
  assign high_toggle = high_mask_q & {HighWidth{run && !high_limit}} &
                       {high_prefix[HighWidth-2:0], 1'b1};

  always_comb begin
    low_d  = low_q ^ low_toggle;
    high_d = high_q ^ high_toggle;
    if (load) begin
      {high_d, low_d} = {load_code, {FracWidth{1'b0}}};
    end
  end

  // Steps for the next cycle. A carry takes the high half's place, which can
  // only clash with its own step at an acquisition restart.
  assign step_mask = Keep & ({AccWidth{1'b1}} << shift);
  assign step_low  = step_mask[LowWidth-1:0];
  assign step_high = step_mask[LowWidth-1] ? '0 : step_mask[AccWidth-1:LowWidth];

  always_comb begin
    pending_d   = carry || (!run && pending_q);
    low_mask_d  = step_low;
    high_mask_d = step_high;
    high_up_d   = !down;
    if (carry) begin
      high_mask_d = HighAll;
      high_up_d   = low_up_q;
    end else if (pending_q && !run) begin
      high_mask_d = HighAll;
      high_up_d   = high_up_q;
    end
    // A load clears the step taken a cycle ahead, which was sized by the
    // gains before the load and would move the loaded value.
    if (load) begin
      pending_d   = 1'b0;
      low_mask_d  = '0;
      high_mask_d = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_q       <= AccReset[LowWidth-1:0];
      high_q      <= AccReset[AccWidth-1:LowWidth];
      low_mask_q  <= '0;
      high_mask_q <= '0;
      low_up_q    <= 1'b0;
      high_up_q   <= 1'b0;
      pending_q   <= 1'b0;
    end else begin
      low_q       <= low_d;
      high_q      <= high_d;
      low_mask_q  <= low_mask_d;
      high_mask_q <= high_mask_d;
      low_up_q    <= !down;
      high_up_q   <= high_up_d;
      pending_q   <= pending_d;
    end
  end

  assign value = {high_q, low_q};

endmodule
