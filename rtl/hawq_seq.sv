// -----------------------------------------------------------------------------
// hawq_seq.sv: start-up, lock and loss-of-reference sequencer
// -----------------------------------------------------------------------------

module hawq_seq #(
  parameter int unsigned LockCycles = 512,
  parameter int unsigned ArmEdges   = 16,
  parameter int unsigned GoodEdges  = 64
) (
  // Clock and reset
  input  logic clk,
  input  logic rst_n,

  // Configuration
  input  logic preset,

  // Loop and monitors
  input  logic loop_track,
  input  logic slipping,
  input  logic edge_seen,
  input  logic count_fault,
  input  logic count_checked,
  input  logic slip,

  // Loop control
  output logic load,
  output logic acquire,
  output logic run,
  output logic main_hold,
  output logic main_wait,
  output logic running,

  // Monitor control
  output logic restart,

  // Status
  output logic lock,
  output logic lor,
  output logic lost_lock,
  output logic track
);

  localparam int unsigned QualWidth = $clog2(LockCycles + 1);
  localparam int unsigned GoodWidth = $clog2(GoodEdges + 1);

  localparam logic [QualWidth-1:0] QualEnd = QualWidth'(LockCycles);
  localparam logic [GoodWidth-1:0] GoodEnd = GoodWidth'(GoodEdges);
  localparam logic [GoodWidth-1:0] ArmEnd  = GoodWidth'(ArmEdges);

  typedef enum logic [2:0] {
    StIdle,
    StWait,
    StLoad,
    StRun,
    StHold,
    StReacq
  } state_e;

  state_e                 state_d, state_q;
  logic [QualWidth-1:0]   qual_d, qual_q;
  logic [GoodWidth-1:0]   good_d, good_q;
  logic                   armed_d, armed_q;
  logic                   miss_q;
  logic                   lock_d, lock_q;
  logic                   lor_d, lor_q;
  logic                   lost_d, lost_q;
  logic                   track_d, track_q;
  logic                   restart_q;
  logic                   load_q;
  logic                   run_q;
  logic                   main_hold_q;
  logic                   main_wait_q;
  logic                   running_q;

  always_comb begin
    state_d = state_q;
    qual_d  = '0;
    armed_d = 1'b0;
    lock_d  = lock_q;
    lor_d   = lor_q;
    lost_d  = lost_q;
    acquire = 1'b0;

    // Consecutive cycles that saw a reference edge
    if (!edge_seen) begin
      good_d = '0;
    end else if (good_q == GoodEnd) begin
      good_d = good_q;
    end else begin
      good_d = good_q + 1'b1;
    end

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
        if (armed_q && !edge_seen) begin
          state_d = StHold;
          lock_d  = 1'b0;
          lor_d   = 1'b1;
        end else if (loop_track && slipping) begin
          // The replica has slipped out of phase lock, so it is reacquired
          // with the main ring's code held, as after a loss of reference.
          acquire = 1'b1;
          state_d = StReacq;
          if (lock_q) begin
            lock_d = 1'b0;
            lost_d = 1'b1;
          end
        end else if (loop_track) begin
          armed_d = armed_q || (good_q >= ArmEnd);
          qual_d  = qual_q;
          if (count_fault || slip) begin
            qual_d = '0;
            if (lock_q) begin
              lock_d = 1'b0;
              lost_d = 1'b1;
            end
          end else if (qual_q != QualEnd) begin
            qual_d = qual_q + 1'b1;
          end else if (count_checked) begin
            lock_d = 1'b1;
            lor_d  = 1'b0;
          end
        end
      end

      StHold: begin
        if (good_d == GoodEnd) begin
          acquire = 1'b1;
          state_d = StReacq;
        end
      end

      StReacq: begin
        // Two missing edges in a row mean the reference has gone again
        if (!edge_seen && miss_q) begin
          state_d = StHold;
        end else if (loop_track) begin
          state_d = StRun;
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    track_d = (state_d == StRun) && loop_track;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= StIdle;
      qual_q      <= '0;
      good_q      <= '0;
      armed_q     <= 1'b0;
      miss_q      <= 1'b0;
      lock_q      <= 1'b0;
      lor_q       <= 1'b0;
      lost_q      <= 1'b0;
      track_q     <= 1'b0;
      restart_q   <= 1'b0;
      load_q      <= 1'b0;
      run_q       <= 1'b0;
      main_hold_q <= 1'b1;
      main_wait_q <= 1'b0;
      running_q   <= 1'b0;
    end else begin
      state_q     <= state_d;
      qual_q      <= qual_d;
      good_q      <= good_d;
      armed_q     <= armed_d;
      miss_q      <= !edge_seen;
      lock_q      <= lock_d;
      lor_q       <= lor_d;
      lost_q      <= lost_d;
      track_q     <= track_d;
      restart_q   <= track_d && !track_q;
      load_q      <= (state_d == StLoad);
      run_q       <= (state_d == StRun) || (state_d == StReacq);
      main_hold_q <= (state_d != StRun);
      main_wait_q <= (state_d == StRun) && !loop_track;
      running_q   <= (state_d != StIdle) && (state_d != StWait);
    end
  end

  // Loop controls leave flops, since they fan out across the loop's datapath
  assign load      = load_q;
  assign run       = run_q;
  assign main_hold = main_hold_q;
  assign main_wait = main_wait_q;
  assign running   = running_q;
  assign restart   = restart_q;
  assign lock      = lock_q;
  assign lor       = lor_q;
  assign lost_lock = lost_q;
  assign track     = track_q;

endmodule
