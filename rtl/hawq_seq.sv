// -----------------------------------------------------------------------------
// hawq_seq.sv: start-up, lock and loss-of-reference sequencer
// -----------------------------------------------------------------------------

module hawq_seq #(
  parameter int unsigned LockCycles  = 512,
  parameter int unsigned ArmEdges    = 16,
  parameter int unsigned QuietCycles = 64
) (
  // Clock and reset
  input  logic clk,
  input  logic rst_n,

  // Configuration
  input  logic preset,
  input  logic inj_en,
  input  logic lost_clear,

  // Replica loop
  input  logic loop_track,
  input  logic slipping,
  input  logic toggle,

  // Reference edges and windows
  input  logic edge_seen,
  input  logic ref_update,
  input  logic ref_seen,
  input  logic ref_late,

  // Main ring monitors
  input  logic compare,
  input  logic count_fault,
  input  logic word_late,
  input  logic slip,

  // Loop control
  output logic load,
  output logic acquire,
  output logic run,
  output logic running,

  // Status
  output logic lock,
  output logic lor,
  output logic lost_lock,
  output logic track
);

  localparam int unsigned QualWidth  = $clog2(LockCycles + 1);
  localparam int unsigned GoodWidth  = $clog2(ArmEdges + 1);
  localparam int unsigned QuietWidth = $clog2(QuietCycles + 1);

  localparam logic [QualWidth-1:0]  QualEnd  = QualWidth'(LockCycles);
  localparam logic [GoodWidth-1:0]  ArmEnd   = GoodWidth'(ArmEdges);
  localparam logic [QuietWidth-1:0] QuietEnd = QuietWidth'(QuietCycles);

  typedef enum logic [2:0] {
    StIdle,
    StWait,
    StLoad,
    StRun,
    StHold
  } state_e;

  state_e                 state_d, state_q;
  logic [QualWidth-1:0]   qual_d, qual_q;
  logic [GoodWidth-1:0]   good_d, good_q;
  logic                   armed_d, armed_q;
  logic [QuietWidth-1:0]  quiet_d, quiet_q;
  logic                   caught;
  logic                   compared_d, compared_q;
  logic                   hold_seen_d, hold_seen_q;
  logic                   hold_lock_d, hold_lock_q;
  logic                   hold_lor_d, hold_lor_q;
  logic                   lock_d, lock_q;
  logic                   lor_d, lor_q;
  logic                   lost_set;
  logic                   lost_d, lost_q;
  logic                   track_d, track_q;
  logic                   healthy;
  logic                   load_q;
  logic                   run_q;
  logic                   running_q;

  // Main ring judged locked
  assign healthy = loop_track && inj_en && !word_late && !count_fault && !slip;

  always_comb begin
    state_d     = state_q;
    qual_d      = qual_q;
    armed_d     = armed_q;
    compared_d  = compared_q;
    hold_seen_d = hold_seen_q;
    hold_lock_d = hold_lock_q;
    hold_lor_d  = hold_lor_q;
    lock_d      = lock_q;
    lost_set    = 1'b0;
    acquire     = 1'b0;

    // Consecutive cycles that saw a reference edge, counted only while the
    // replica tracks, since it aliases at any other frequency
    if (!edge_seen || !loop_track) begin
      good_d = '0;
    end else if (good_q == ArmEnd) begin
      good_d = good_q;
    end else begin
      good_d = good_q + 1'b1;
    end

    // Cycles since the replica's decision last toggled in tracking. A
    // replica preset far from its phase slews in on one decision with exact
    // window counts, so lock qualifies only while the decision toggles. Once
    // lock is asserted, runs of equal decisions are legal under the ring's
    // walk and never clear it.
    if (!loop_track) begin
      quiet_d = QuietEnd;
    end else if (toggle) begin
      quiet_d = '0;
    end else if (quiet_q == QuietEnd) begin
      quiet_d = quiet_q;
    end else begin
      quiet_d = quiet_q + 1'b1;
    end
    caught = (quiet_q != QuietEnd);

    case (state_q)
      StIdle: begin
        if (preset) begin
          state_d = StLoad;
        end else begin
          state_d = StWait;
        end
      end

      StWait: begin
      end

      StLoad: begin
        state_d = StRun;
      end

      StRun: begin
        armed_d = loop_track && (armed_q || good_q == ArmEnd);
        if (ref_late || (armed_q && !edge_seen)) begin
          // Codes and the integral are held until a whole reference window
          // has been counted. Whether the reference was lost or the replica
          // slipped is known only then.
          state_d     = StHold;
          lock_d      = 1'b0;
          armed_d     = 1'b0;
          qual_d      = '0;
          compared_d  = 1'b0;
          hold_seen_d = 1'b0;
          hold_lock_d = lock_q;
          hold_lor_d  = ref_late;
        end else if (slipping) begin
          acquire    = 1'b1;
          qual_d     = '0;
          compared_d = 1'b0;
          lock_d     = 1'b0;
          lost_set   = lock_q;
        end else if (healthy && (lock_q || caught)) begin
          compared_d = compared_q || compare;
          if (qual_q != QualEnd) begin
            qual_d = qual_q + 1'b1;
          end else if (compared_q && armed_q) begin
            lock_d = 1'b1;
          end
        end else if (healthy) begin
          qual_d     = '0;
          compared_d = 1'b0;
        end else begin
          qual_d     = '0;
          compared_d = 1'b0;
          lock_d     = 1'b0;
          lost_set   = lock_q;
        end
      end

      StHold: begin
        hold_seen_d = hold_seen_q || ref_seen;
        if (ref_late) begin
          hold_seen_d = 1'b0;
          hold_lor_d  = 1'b1;
        end else if (ref_update && hold_seen_q) begin
          // The reference never timed out, so lock was lost with the
          // reference present
          state_d  = StRun;
          acquire  = 1'b1;
          lost_set = hold_lock_q && !hold_lor_q;
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    // Reference present once a whole window is counted
    if (ref_late) begin
      lor_d = 1'b1;
    end else if (ref_update) begin
      lor_d = 1'b0;
    end else begin
      lor_d = lor_q;
    end

    // Sticky, cleared by a write of 1
    if (lost_set) begin
      lost_d = 1'b1;
    end else if (lost_clear) begin
      lost_d = 1'b0;
    end else begin
      lost_d = lost_q;
    end

    track_d = (state_d == StRun) && loop_track;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= StIdle;
      qual_q      <= '0;
      good_q      <= '0;
      armed_q     <= 1'b0;
      quiet_q     <= QuietEnd;
      compared_q  <= 1'b0;
      hold_seen_q <= 1'b0;
      hold_lock_q <= 1'b0;
      hold_lor_q  <= 1'b0;
      lock_q      <= 1'b0;
      lor_q       <= 1'b1;
      lost_q      <= 1'b0;
      track_q     <= 1'b0;
      load_q      <= 1'b0;
      run_q       <= 1'b0;
      running_q   <= 1'b0;
    end else begin
      state_q     <= state_d;
      qual_q      <= qual_d;
      good_q      <= good_d;
      armed_q     <= armed_d;
      quiet_q     <= quiet_d;
      compared_q  <= compared_d;
      hold_seen_q <= hold_seen_d;
      hold_lock_q <= hold_lock_d;
      hold_lor_q  <= hold_lor_d;
      lock_q      <= lock_d;
      lor_q       <= lor_d;
      lost_q      <= lost_d;
      track_q     <= track_d;
      load_q      <= (state_d == StLoad);
      run_q       <= (state_d == StRun);
      running_q   <= (state_d != StIdle) && (state_d != StWait);
    end
  end

  // Loop controls leave flops, since they fan out across the loop's datapath
  assign load      = load_q;
  assign run       = run_q;
  assign running   = running_q;
  assign lock      = lock_q;
  assign lor       = lor_q;
  assign lost_lock = lost_q;
  assign track     = track_q;

endmodule
