// -----------------------------------------------------------------------------
// hawq_logic.sv: Hawq logic top, replica loop and lock monitors
// -----------------------------------------------------------------------------

module hawq_logic #(
  parameter int unsigned KpShiftTrack = 18,
  parameter int unsigned KiShiftTrack = 9,
  parameter int unsigned KpShiftAcq   = 19,
  parameter int unsigned KiShiftAcq   = 14,
  parameter int unsigned FreqShift    = 21,
  parameter int unsigned GearCycles   = 64,
  parameter int unsigned GearToggles  = 2,
  parameter int unsigned LockCycles   = 512,
  parameter int unsigned WalkCycles   = 16,
  parameter int unsigned DivRstCycles = 8
) (
  // Clocks and reset
  input  logic       ckl,
  input  logic       ref_clk,
  input  logic       ckword,
  input  logic       rst_n,

  // Detectors
  input  logic       dec_rep,
  input  logic       dec_main,

  // Configuration
  input  logic       en,
  input  logic       inj_en_cfg,
  input  logic [4:0] phase,
  input  logic [7:0] gain_ratio,
  input  logic       lost_lock_clear,
  input  logic       preset,
  input  logic [1:0] preset_range_rep,
  input  logic [3:0] preset_band_rep,
  input  logic [9:0] preset_code_rep,
  input  logic [1:0] preset_range_main,
  input  logic [3:0] preset_band_main,
  input  logic [9:0] preset_code_main,
  input  logic [8:0] preset_det,

  // To the analog blocks
  output logic       ring_en,
  output logic       div_rst,
  output logic [1:0] range_rep,
  output logic [3:0] band_rep,
  output logic [9:0] code_rep,
  output logic [1:0] range_main,
  output logic [3:0] band_main,
  output logic [9:0] code_main,
  output logic [8:0] det,
  output logic       det_sel,
  output logic [1:0] quad,
  output logic       inj_en,

  // Status
  output logic       lock,
  output logic       lor,
  output logic       lost_lock,
  output logic       track
);

  localparam int unsigned RangeWidth  = 2;
  localparam int unsigned BandWidth   = 4;
  localparam int unsigned CodeWidth   = 10;
  localparam int unsigned DetWidth    = 9;
  localparam int unsigned PhaseWidth  = 5;
  localparam int unsigned LengthWidth = 10;
  localparam int unsigned DivWidth    = $clog2(DivRstCycles + 1);
  localparam int unsigned WalkWidth   = $clog2(WalkCycles);
  localparam int unsigned SyncWidth   = 6;

  localparam logic [RangeWidth-1:0] RangeReset = RangeWidth'(1);
  localparam logic [BandWidth-1:0]  BandReset  = BandWidth'(8);
  localparam logic [CodeWidth-1:0]  CodeReset  = CodeWidth'(512);
  localparam logic [DivWidth-1:0]   DivEnd     = DivWidth'(DivRstCycles);
  localparam logic [WalkWidth-1:0]  WalkEnd    = WalkWidth'(WalkCycles - 1);

  logic rst_core_n;
  logic rst_ckl_n;
  logic rst_ref_n;
  logic rst_word_n;

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------

  // en low holds every domain in reset, since ckl stops with the rings.
  assign rst_core_n = rst_n & en;

  hawq_rst_sync u_rst_ckl (
    .clk        (ckl),
    .rst_n      (rst_core_n),
    .rst_sync_n (rst_ckl_n)
  );

  hawq_rst_sync u_rst_ref (
    .clk        (ref_clk),
    .rst_n      (rst_core_n),
    .rst_sync_n (rst_ref_n)
  );

  hawq_rst_sync u_rst_word (
    .clk        (ckword),
    .rst_n      (rst_core_n),
    .rst_sync_n (rst_word_n)
  );

  // ---------------------------------------------------------------------------
  // Reference and main divider domains
  // ---------------------------------------------------------------------------

  logic ref_toggle_q;
  logic ref_mark;
  logic word_mark;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref_toggle_q <= 1'b0;
    end else begin
      ref_toggle_q <= ~ref_toggle_q;
    end
  end

  hawq_window u_ref_window (
    .clk   (ref_clk),
    .rst_n (rst_ref_n),
    .mark  (ref_mark)
  );

  hawq_window u_word_window (
    .clk   (ckword),
    .rst_n (rst_word_n),
    .mark  (word_mark)
  );

  // ---------------------------------------------------------------------------
  // Crossings into ckl
  // ---------------------------------------------------------------------------

  logic dec_rep_s;
  logic dec_main_s;
  logic ref_toggle_s;
  logic ref_mark_s;
  logic word_mark_s;
  logic lost_clear_s;
  logic ref_toggle_prev_q;
  logic edge_seen;

  hawq_sync #(
    .Width (SyncWidth)
  ) u_sync (
    .clk   (ckl),
    .rst_n (rst_ckl_n),
    .d     ({dec_rep, dec_main, ref_toggle_q, ref_mark, word_mark, lost_lock_clear}),
    .q     ({dec_rep_s, dec_main_s, ref_toggle_s, ref_mark_s, word_mark_s, lost_clear_s})
  );

  // A reference edge was seen in the last ckl cycle. This aliases unless the
  // replica tracks, so only the armed missing-edge check uses it.
  always_ff @(posedge ckl or negedge rst_ckl_n) begin
    if (!rst_ckl_n) begin
      ref_toggle_prev_q <= 1'b0;
    end else begin
      ref_toggle_prev_q <= ref_toggle_s;
    end
  end

  assign edge_seen = ref_toggle_s ^ ref_toggle_prev_q;

  // ---------------------------------------------------------------------------
  // Main divider release
  // ---------------------------------------------------------------------------

  // The replica's divider leaves reset with the IP's reset pin, so ckl runs
  // before the reference is present, and the main divider is released a few
  // ckl cycles later.
  logic [DivWidth-1:0] div_count_q;
  logic                div_rst_q;

  always_ff @(posedge ckl or negedge rst_ckl_n) begin
    if (!rst_ckl_n) begin
      div_count_q <= '0;
      div_rst_q   <= 1'b1;
    end else if (div_count_q != DivEnd) begin
      div_count_q <= div_count_q + 1'b1;
    end else begin
      div_rst_q   <= 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  logic                          loop_track;
  logic                          gains_track;
  logic                          slipping;
  logic                          toggle;
  logic signed [LengthWidth:0]   freq_error;
  logic                          freq_update;
  logic                          freq_ok;
  logic                          ref_update;
  logic                          ref_seen;
  logic                          ref_late;
  logic                          compare;
  logic                          count_fault;
  logic                          word_late;
  logic                          slip;
  logic                          load;
  logic                          acquire;
  logic                          run;
  logic                          running;
  logic                          seq_lock;
  logic                          seq_lor;
  logic                          seq_lost_lock;
  logic                          seq_track;
  logic                          inj_en_q;

  hawq_seq #(
    .LockCycles  (LockCycles),
    .QuietCycles (GearCycles)
  ) u_seq (
    .clk         (ckl),
    .rst_n       (rst_ckl_n),
    .preset      (preset),
    .inj_en      (inj_en_q),
    .lost_clear  (lost_clear_s),
    .loop_track  (loop_track),
    .slipping    (slipping),
    .toggle      (toggle),
    .edge_seen   (edge_seen),
    .ref_update  (ref_update),
    .ref_seen    (ref_seen),
    .ref_late    (ref_late),
    .compare     (compare),
    .count_fault (count_fault),
    .word_late   (word_late),
    .slip        (slip),
    .load        (load),
    .acquire     (acquire),
    .run         (run),
    .running     (running),
    .lock        (seq_lock),
    .lor         (seq_lor),
    .lost_lock   (seq_lost_lock),
    .track       (seq_track)
  );

  // ---------------------------------------------------------------------------
  // Applied configuration and phase walk
  // ---------------------------------------------------------------------------

  logic [RangeWidth-1:0] range_rep_q;
  logic [BandWidth-1:0]  band_rep_q;
  logic [RangeWidth-1:0] range_main_q;
  logic [BandWidth-1:0]  band_main_q;
  logic [DetWidth-1:0]   det_q;
  logic [PhaseWidth-1:0] phase_d, phase_q;
  logic [PhaseWidth-1:0] distance;
  logic [WalkWidth-1:0]  walk_d, walk_q;
  logic                  inj_en_d;
  logic                  phase_step_d, phase_step_q;

  // One step toward the phase code every WalkCycles cycles, the short way
  // round, upward when both ways are equal
  assign distance = phase - phase_q;

  always_comb begin
    phase_d      = phase_q;
    inj_en_d     = inj_en_q;
    phase_step_d = 1'b0;
    walk_d       = (walk_q == WalkEnd) ? walk_q : walk_q + 1'b1;
    if (load) begin
      phase_d  = phase;
      inj_en_d = inj_en_cfg;
      walk_d   = WalkEnd;
    end else if (running) begin
      inj_en_d = inj_en_cfg;
      if (distance != '0 && walk_q == WalkEnd) begin
        phase_d      = (distance <= PhaseWidth'(16)) ? phase_q + 1'b1 : phase_q - 1'b1;
        phase_step_d = 1'b1;
        walk_d       = '0;
      end
    end
  end

  always_ff @(posedge ckl or negedge rst_ckl_n) begin
    if (!rst_ckl_n) begin
      range_rep_q  <= RangeReset;
      band_rep_q   <= BandReset;
      range_main_q <= RangeReset;
      band_main_q  <= BandReset;
      det_q        <= '0;
      phase_q      <= '0;
      walk_q       <= WalkEnd;
      inj_en_q     <= 1'b0;
      phase_step_q <= 1'b0;
    end else begin
      if (load) begin
        range_rep_q  <= preset_range_rep;
        band_rep_q   <= preset_band_rep;
        range_main_q <= preset_range_main;
        band_main_q  <= preset_band_main;
        det_q        <= preset_det;
      end
      phase_q      <= phase_d;
      walk_q       <= walk_d;
      inj_en_q     <= inj_en_d;
      phase_step_q <= phase_step_d;
    end
  end

  // ---------------------------------------------------------------------------
  // Replica loop and main ring's base code
  // ---------------------------------------------------------------------------

  logic [CodeWidth-1:0]    loop_code_rep;
  logic [CodeWidth-1:0]    loop_code_main;
  logic [CodeWidth+15:0]   integral;

  hawq_bbloop #(
    .KpShiftTrack (KpShiftTrack),
    .KiShiftTrack (KiShiftTrack),
    .KpShiftAcq   (KpShiftAcq),
    .KiShiftAcq   (KiShiftAcq),
    .FreqShift    (FreqShift),
    .GearCycles   (GearCycles),
    .GearToggles  (GearToggles),
    .LengthWidth  (LengthWidth)
  ) u_loop (
    .clk           (ckl),
    .rst_n         (rst_ckl_n),
    .load          (load),
    .acquire       (acquire),
    .run           (run),
    .code_rep_init (preset_code_rep),
    .dec           (dec_rep_s),
    .freq_error    (freq_error),
    .freq_update   (freq_update),
    .freq_ok       (freq_ok),
    .code_rep      (loop_code_rep),
    .integral      (integral),
    .gains_track   (gains_track),
    .track         (loop_track),
    .slipping      (slipping),
    .toggle        (toggle)
  );

  hawq_follow u_follow (
    .clk         (ckl),
    .rst_n       (rst_ckl_n),
    .load        (load),
    .code_init   (preset_code_main),
    .anchor_init (preset_code_rep),
    .integral    (integral),
    .ratio       (gain_ratio),
    .code        (loop_code_main)
  );

  // ---------------------------------------------------------------------------
  // Lock monitors
  // ---------------------------------------------------------------------------

  hawq_monitor #(
    .LengthWidth (LengthWidth)
  ) u_monitor (
    .clk          (ckl),
    .rst_n        (rst_ckl_n),
    .tracking     (gains_track),
    .slip_en      (seq_track && inj_en_q),
    .slip_restart (phase_step_q),
    .expected     (~phase_q[PhaseWidth-1]),
    .ref_mark     (ref_mark_s),
    .word_mark    (word_mark_s),
    .dec_main     (dec_main_s),
    .freq_error   (freq_error),
    .freq_update  (freq_update),
    .freq_ok      (freq_ok),
    .ref_update   (ref_update),
    .ref_seen     (ref_seen),
    .ref_late     (ref_late),
    .compare      (compare),
    .count_fault  (count_fault),
    .word_late    (word_late),
    .slip         (slip)
  );

  // ---------------------------------------------------------------------------
  // Outputs, changed on the falling edge of ckl
  // ---------------------------------------------------------------------------

  logic                  div_rst_out_q;
  logic [RangeWidth-1:0] range_rep_out_q;
  logic [BandWidth-1:0]  band_rep_out_q;
  logic [CodeWidth-1:0]  code_rep_out_q;
  logic [RangeWidth-1:0] range_main_out_q;
  logic [BandWidth-1:0]  band_main_out_q;
  logic [CodeWidth-1:0]  code_main_out_q;
  logic [DetWidth-1:0]   det_out_q;
  logic [1:0]            quad_out_q;
  logic                  inj_en_out_q;
  logic                  lock_out_q;
  logic                  lor_out_q;
  logic                  lost_lock_out_q;
  logic                  track_out_q;
  logic                  loaded_q;
  logic                  loaded_out_q;
  logic                  preset_hold;

  // Set once the load has reached the registers behind the outputs
  always_ff @(posedge ckl or negedge rst_ckl_n) begin
    if (!rst_ckl_n) begin
      loaded_q <= 1'b0;
    end else if (load) begin
      loaded_q <= 1'b1;
    end
  end

  always_ff @(negedge ckl or negedge rst_ckl_n) begin
    if (!rst_ckl_n) begin
      div_rst_out_q    <= 1'b1;
      range_rep_out_q  <= RangeReset;
      band_rep_out_q   <= BandReset;
      code_rep_out_q   <= CodeReset;
      range_main_out_q <= RangeReset;
      band_main_out_q  <= BandReset;
      code_main_out_q  <= CodeReset;
      det_out_q        <= '0;
      quad_out_q       <= '0;
      inj_en_out_q     <= 1'b0;
      lock_out_q       <= 1'b0;
      lor_out_q        <= 1'b1;
      lost_lock_out_q  <= 1'b0;
      track_out_q      <= 1'b0;
      loaded_out_q     <= 1'b0;
    end else begin
      div_rst_out_q    <= div_rst_q;
      range_rep_out_q  <= range_rep_q;
      band_rep_out_q   <= band_rep_q;
      code_rep_out_q   <= loop_code_rep;
      range_main_out_q <= range_main_q;
      band_main_out_q  <= band_main_q;
      code_main_out_q  <= loop_code_main;
      det_out_q        <= det_q;
      quad_out_q       <= phase_q[PhaseWidth-1:PhaseWidth-2];
      inj_en_out_q     <= inj_en_q;
      lock_out_q       <= seq_lock;
      lor_out_q        <= seq_lor;
      lost_lock_out_q  <= seq_lost_lock;
      track_out_q      <= seq_track;
      loaded_out_q     <= loaded_q;
    end
  end

  // Preset codes from reset
  // Under preset the ring controls carry the preset inputs from reset until
  // the loaded registers take over on the same falling edge, so a ring
  // started under preset runs at its preset codes from power-up. The preset
  // inputs are held steady, so the select changes once and the values on
  // either side of it are equal.
  assign preset_hold = preset && !loaded_out_q;

  // ring_en cannot wait for a ckl edge, because ckl only runs while it is high
  assign ring_en    = en;
  assign div_rst    = div_rst_out_q;
  assign range_rep  = preset_hold ? preset_range_rep  : range_rep_out_q;
  assign band_rep   = preset_hold ? preset_band_rep   : band_rep_out_q;
  assign code_rep   = preset_hold ? preset_code_rep   : code_rep_out_q;
  assign range_main = preset_hold ? preset_range_main : range_main_out_q;
  assign band_main  = preset_hold ? preset_band_main  : band_main_out_q;
  assign code_main  = preset_hold ? preset_code_main  : code_main_out_q;
  assign det        = preset_hold ? preset_det        : det_out_q;
  assign quad       = preset_hold ? phase[PhaseWidth-1:PhaseWidth-2] : quad_out_q;
  assign det_sel    = quad[0];
  assign inj_en     = preset_hold ? inj_en_cfg        : inj_en_out_q;
  assign lock       = lock_out_q;
  assign lor        = lor_out_q;
  assign lost_lock  = lost_lock_out_q;
  assign track      = track_out_q;

endmodule
