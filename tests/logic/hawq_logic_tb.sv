// -----------------------------------------------------------------------------
// hawq_logic_tb.sv: self-checking bench of hawq_logic with ring models
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module hawq_logic_tb;

  // ---------------------------------------------------------------------------
  // Bench constants
  // ---------------------------------------------------------------------------

  localparam real TwoPi       = 6.283185307179586;
  localparam real RefPeriod   = 2000.0;           // ps, 500 MHz
  localparam real RingFreq    = 8.0 / RefPeriod;  // per ps, 4 GHz
  localparam real DacGain     = 2.5e-4;           // share of frequency per LSB, 1 MHz at 4 GHz
  localparam real DetGain     = 1.5e-4;           // share of frequency per detune LSB, 1/64 of the lock range
  localparam real InjStrength = 0.5;              // rad, largest phase correction of one pulse
  localparam real DetSkew     = 6.0;              // ps, bbpd A sampling point after the edge
  localparam real DetDelay    = 15.0;             // ps, clock to decision of either bbpd

  localparam int unsigned LockCycles = 512;
  localparam int unsigned GearCycles = 64;
  localparam int unsigned AcqCycles  = 14 * GearCycles;   // shortest acquisition
  localparam int unsigned AcqLimit   = 3 * AcqCycles;
  localparam int unsigned WalkCycles = 40000;

  // The proportional step of 2 ps a cycle and the loop's latency of about
  // six cycles leave a limit cycle of about 8 ps rms on noiseless rings. An
  // integral still settling, with its time constant of 512 cycles, shifts
  // the cycle's mean by a few ps.
  localparam real LockedRms  = 12.0;
  localparam real LockedMean = 4.0;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  logic       ckl;
  logic       ref_clk;
  logic       ckword;
  logic       rst_n;
  logic       dec_rep;
  logic       dec_main;
  logic       en;
  logic       inj_en_cfg;
  logic [4:0] phase;
  logic [7:0] gain_ratio;
  logic       lost_lock_clear;
  logic       preset;
  logic [3:0] preset_band_rep;
  logic [9:0] preset_code_rep;
  logic [3:0] preset_band_main;
  logic [9:0] preset_code_main;
  logic [1:0] preset_range_rep;
  logic [1:0] preset_range_main;
  logic [8:0] preset_det;
  logic       ring_en;
  logic       div_rst;
  logic [3:0] band_rep;
  logic [9:0] code_rep;
  logic [3:0] band_main;
  logic [9:0] code_main;
  logic [1:0] range_rep;
  logic [1:0] range_main;
  logic [8:0] det;
  logic       det_sel;
  logic [1:0] quad;
  logic       inj_en;
  logic       lock;
  logic       lor;
  logic       lost_lock;
  logic       track;

  hawq_logic #(
    .GearCycles (GearCycles),
    .LockCycles (LockCycles)
  ) u_dut (
    .ckl              (ckl),
    .ref_clk          (ref_clk),
    .ckword           (ckword),
    .rst_n            (rst_n),
    .dec_rep          (dec_rep),
    .dec_main         (dec_main),
    .en               (en),
    .inj_en_cfg       (inj_en_cfg),
    .phase            (phase),
    .gain_ratio       (gain_ratio),
    .lost_lock_clear  (lost_lock_clear),
    .preset           (preset),
    .preset_range_rep (preset_range_rep),
    .preset_band_rep  (preset_band_rep),
    .preset_code_rep  (preset_code_rep),
    .preset_range_main(preset_range_main),
    .preset_band_main (preset_band_main),
    .preset_code_main (preset_code_main),
    .preset_det       (preset_det),
    .ring_en          (ring_en),
    .div_rst          (div_rst),
    .range_rep        (range_rep),
    .band_rep         (band_rep),
    .code_rep         (code_rep),
    .range_main       (range_main),
    .band_main        (band_main),
    .code_main        (code_main),
    .det              (det),
    .det_sel          (det_sel),
    .quad             (quad),
    .inj_en           (inj_en),
    .lock             (lock),
    .lor              (lor),
    .lost_lock        (lost_lock),
    .track            (track)
  );

  // ---------------------------------------------------------------------------
  // Results
  // ---------------------------------------------------------------------------

  int  failures = 0;
  int  checks   = 0;
  int  lor_cycles_worst = 0;
  real bandwidth_mhz = 0.0;
  real bandwidth_linear_mhz = 0.0;
  real walk_rms_ps = 0.0;
  real walk_triple_rms_ps = 0.0;
  int  walk_drops = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) begin
      $display("  ok    %s", what);
    end else begin
      failures++;
      $display("  FAIL  %s", what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------

  localparam int NumOutputs = 16;

  bit  watch_unknown = 1'b0;
  bit  [NumOutputs-1:0] unknown_seen = '0;
  logic [NumOutputs-1:0] unknown_now;

  always_comb begin
    unknown_now = {$isunknown(ring_en), $isunknown(div_rst), $isunknown(range_rep),
                   $isunknown(range_main), $isunknown(band_rep),
                   $isunknown(code_rep), $isunknown(band_main), $isunknown(code_main),
                   $isunknown(det), $isunknown(det_sel), $isunknown(quad),
                   $isunknown(inj_en), $isunknown(lock), $isunknown(lor),
                   $isunknown(lost_lock), $isunknown(track)};
  end

  always @(unknown_now or watch_unknown) begin
    if (watch_unknown) begin
      unknown_seen = unknown_seen | unknown_now;
    end
  end

  always #100 begin
    if (watch_unknown) begin
      unknown_seen = unknown_seen | unknown_now;
    end
  end

  // Lock while the missing-edge check is not armed, counted over every case
  int lock_unarmed = 0;

  always @(negedge ckl) begin
    if (u_dut.seq_lock === 1'b1 && u_dut.u_seq.armed_q !== 1'b1) lock_unarmed++;
  end

  // ---------------------------------------------------------------------------
  // Reference and bbpd A
  // ---------------------------------------------------------------------------

  real ref_offset = 0.0;     // relative frequency error of the reference
  real ref_shift  = 0.0;     // ps, phase of the reference
  real pm_amp     = 0.0;     // ps, sinusoidal phase modulation
  real pm_freq    = 0.0;     // per ps
  real det_sigma  = 1.0;     // ps, rms jitter seen by bbpd A
  int  ref_skip   = 0;       // edges still to drop
  int  skip_every = 0;       // drops one edge in this many, 0 for none
  int  ref_slots  = 0;
  real t_tick     = 0.0;
  real t_edge     = 0.0;
  real grid_last  = 0.0;
  real first_skip_time = 0.0;
  bit  skipping   = 1'b0;
  int  seed       = 17;

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  initial begin
    real noise;
    ref_clk = 1'b0;
    dec_rep = 1'b0;
    t_tick  = 1000.0;
    forever begin
      t_tick = t_tick + RefPeriod / (1.0 + ref_offset);
      t_edge = t_tick + ref_shift + pm_amp * $sin(TwoPi * pm_freq * t_tick);
      #(t_edge - $realtime);
      grid_last = t_tick + ref_shift + DetSkew;
      ref_slots++;
      if (skip_every > 0 && ref_slots % skip_every == 0) begin
        main_tick(1'b0);
      end else if (ref_skip > 0) begin
        if (!skipping) first_skip_time = t_edge;
        skipping = 1'b1;
        ref_skip--;
        main_tick(1'b0);
      end else begin
        skipping = 1'b0;
        ref_clk = 1'b1;
        main_tick(1'b1);
        noise = det_sigma * gauss();
        if (noise > 5.0) noise = 5.0;
        if (noise < -5.0) noise = -5.0;
        #(DetSkew + noise);
        dec_rep <= #(DetDelay) ckl;
        #(RefPeriod / 2.0 - DetSkew - noise);
        ref_clk = 1'b0;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Ring noise
  // ---------------------------------------------------------------------------

  // The replica random-walks by walk_ps rms a reference period, in two
  // halves of its ckl period, and the main ring by main_walk_ps once a
  // reference period.
  localparam real HalfWalk = 0.7071067811865476;

  real   walk_ps      = 0.0;   // ps rms a reference period, 0 for a noiseless replica
  real   main_walk_ps = 0.0;   // ps rms a reference period, 0 for a noiseless main ring
  real   fitted_walk  = 0.0;   // ps, fitted walk of the worst corner
  real   fitted_gain  = 0.0;   // share of frequency per LSB at that corner
  real   table_bandwidth    = 0.0;  // MHz, linearised loop with its latency at the fitted walk
  real   table_error        = 0.0;  // ps rms, the same at the fitted walk
  real   table_error_triple = 0.0;  // ps rms, the same at three times it
  string fitted_corner = "";
  int    ring_seed    = 7919;

  function automatic real ring_gauss();
    return $dist_normal(ring_seed, 0, 1000) / 1000.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Replica ring and its divider
  // ---------------------------------------------------------------------------

  real rep_needed = 512.0;   // replica code that gives exactly 8 times the reference
  real rep_gain   = DacGain; // share of frequency per LSB of the replica
  real rep_start  = 600.0;   // ps from divider release to the first ckl edge
  real t_ckl      = 0.0;
  real rep_error  = 0.0;     // ps, last ckl rising edge against bbpd A's sampling point
  int  ckl_rises  = 0;

  // Phase error and modulation statistics
  bit  stats_on = 1'b0;
  real err_sum, err_sq, err_max;
  int  err_count;
  real corr_rep_sin, corr_rep_cos, corr_pm_sin, corr_pm_cos;

  function automatic real ckl_half(input logic [9:0] code);
    return 4.0 / (RingFreq * (1.0 + rep_gain * ($itor(code) - rep_needed)));
  endfunction

  task automatic on_ckl_rise();
    real now, grid, phase_abs, pm_now;
    now = $realtime;
    ckl_rises++;
    grid = grid_last;
    if (now - grid > RefPeriod / 2.0) grid = grid + RefPeriod;
    phase_abs = now - grid;
    pm_now = pm_amp * $sin(TwoPi * pm_freq * now);
    rep_error = phase_abs - pm_now;
    if (stats_on) begin
      err_sum += rep_error;
      err_sq  += rep_error * rep_error;
      if (rep_error > err_max) err_max = rep_error;
      if (-rep_error > err_max) err_max = -rep_error;
      err_count++;
      corr_rep_sin += phase_abs * $sin(TwoPi * pm_freq * now);
      corr_rep_cos += phase_abs * $cos(TwoPi * pm_freq * now);
      corr_pm_sin  += pm_now * $sin(TwoPi * pm_freq * now);
      corr_pm_cos  += pm_now * $cos(TwoPi * pm_freq * now);
    end
  endtask

  initial begin
    ckl = 1'b0;
    forever begin
      wait (ring_en === 1'b1 && rst_n === 1'b1);
      t_ckl = $realtime + rep_start;
      while (ring_en === 1'b1 && rst_n === 1'b1) begin
        t_ckl = t_ckl + ckl_half(code_rep);
        if (walk_ps > 0.0) t_ckl = t_ckl + walk_ps * HalfWalk * ring_gauss();
        #(t_ckl - $realtime);
        ckl = ~ckl;
        if (ckl) on_ckl_rise();
      end
      ckl = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Main ring, injection, bbpd B and the main divider
  // ---------------------------------------------------------------------------

  real main_needed = 512.0;  // main code that gives exactly 8 times the reference
  real main_gain   = DacGain; // share of frequency per LSB of the main ring
  real main_phase  = 0.0;    // ring cycles
  real main_time   = 0.0;
  real main_next   = 4.0;    // ring phase of the next divider toggle
  real word_offset = 0.0;    // divider fault, relative ckword frequency error
  int  word_jump   = 0;      // ckword cycles to delay at the next tick
  int  force_dec   = 0;      // bbpd B decisions still to invert
  bit  word_stop   = 1'b0;   // divider fault, ckword stopped
  logic word_value = 1'b0;
  bit  main_started = 1'b0;

  initial begin
    ckword   = 1'b0;
    dec_main = 1'b0;
  end

  task automatic main_tick(input bit pulse);
    real now, freq, theta, sample, step, t_cross;
    bit  decision;
    now = $realtime;
    if (div_rst !== 1'b0 || ring_en !== 1'b1) begin
      main_started = 1'b0;
      word_value   = 1'b0;
      ckword      <= 1'b0;
      return;
    end
    if (!main_started) begin
      main_started = 1'b1;
      main_phase   = 0.37;
      main_time    = now;
      main_next    = 4.0;
    end

    freq = RingFreq * (1.0 + main_gain * ($itor(code_main) - main_needed) +
                       DetGain * (det[8] ? -$itor(det[7:0]) : $itor(det[7:0])));
    main_phase = main_phase + freq * (now - main_time);
    if (main_walk_ps > 0.0) main_phase = main_phase + main_walk_ps * RingFreq * ring_gauss();
    main_time  = now;
    main_next  = main_next + 8.0 * word_jump;
    word_jump  = 0;

    if (pulse && inj_en === 1'b1) begin
      sample   = det_sel ? $sin(TwoPi * main_phase) : $cos(TwoPi * main_phase);
      decision = (sample > 0.0);
      if (force_dec > 0) begin
        force_dec--;
        decision = ~decision;
      end
      dec_main <= #(DetDelay) decision;
      theta = main_phase - quad / 4.0;
      main_phase = main_phase - InjStrength / TwoPi * $sin(TwoPi * theta);
    end

    step = 4.0 / (1.0 + word_offset);
    forever begin
      t_cross = main_time + (main_next - main_phase) / freq;
      if (t_cross >= now + RefPeriod) break;
      if (t_cross < now) t_cross = now;
      if (!word_stop) begin
        word_value = ~word_value;
        ckword <= #(t_cross - now) word_value;
      end
      main_next = main_next + step;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  localparam int unsigned LockLimit = AcqLimit + LockCycles + 2000;

  task automatic cycles(input int count);
    repeat (count) @(posedge ckl);
  endtask

  // Inputs of the logic change a quarter of a reference period after a
  // rising edge of ckl, away from the edges that sample them
  task automatic off_edge();
    @(posedge ckl);
    #(RefPeriod / 4.0);
  endtask

  task automatic stats_clear();
    err_sum = 0.0;
    err_sq = 0.0;
    err_max = 0.0;
    err_count = 0;
    corr_rep_sin = 0.0;
    corr_rep_cos = 0.0;
    corr_pm_sin = 0.0;
    corr_pm_cos = 0.0;
  endtask

  function automatic real err_mean();
    return (err_count > 0) ? err_sum / err_count : 0.0;
  endfunction

  function automatic real err_rms();
    return (err_count > 0) ? $sqrt(err_sq / err_count) : 0.0;
  endfunction

  // Replica phase error over a number of ckl cycles
  task automatic phase_stats(input int count);
    stats_clear();
    stats_on = 1'b1;
    cycles(count);
    stats_on = 1'b0;
  endtask

  real locked_rms  = LockedRms;
  real locked_mean = LockedMean;

  function automatic bit phase_locked();
    return err_count > 0 && err_rms() < locked_rms && err_mean() < locked_mean &&
           err_mean() > -locked_mean;
  endfunction

  // Code statistics over a number of ckl cycles
  real code_rep_mean;
  int  rep_changes, main_changes;
  int  code_rep_min, code_rep_max;

  task automatic code_stats(input int count);
    logic [9:0] rep_prev, main_prev;
    real sum;
    sum = 0.0;
    rep_changes = 0;
    main_changes = 0;
    code_rep_min = 1023;
    code_rep_max = 0;
    @(posedge ckl);
    rep_prev = code_rep;
    main_prev = code_main;
    repeat (count) begin
      @(posedge ckl);
      sum += code_rep;
      if (code_rep != rep_prev) rep_changes++;
      if (code_main != main_prev) main_changes++;
      if (code_rep < code_rep_min) code_rep_min = code_rep;
      if (code_rep > code_rep_max) code_rep_max = code_rep;
      rep_prev = code_rep;
      main_prev = code_main;
    end
    code_rep_mean = sum / count;
  endtask

  // Waits for a signal level, in ckl cycles, and returns the cycles taken
  task automatic wait_lock(input logic level, input int limit, output int taken);
    taken = 0;
    while (lock !== level && taken < limit) begin
      @(posedge ckl);
      taken++;
    end
  endtask

  task automatic wait_lor(input logic level, input int limit, output int taken);
    taken = 0;
    while (lor !== level && taken < limit) begin
      @(posedge ckl);
      taken++;
    end
  endtask

  // Watches lock and lor over a number of cycles
  bit kept_lock, saw_lor, saw_lost;

  task automatic watch(input int count);
    kept_lock = 1'b1;
    saw_lor = 1'b0;
    saw_lost = 1'b0;
    repeat (count) begin
      @(posedge ckl);
      if (lock !== 1'b1) kept_lock = 1'b0;
      if (lor !== 1'b0) saw_lor = 1'b1;
      if (lost_lock !== 1'b0) saw_lost = 1'b1;
    end
  endtask

  // Write of 1 to lost_lock
  task automatic clear_lost();
    off_edge();
    lost_lock_clear = 1'b1;
    off_edge();
    lost_lock_clear = 1'b0;
    cycles(4);
  endtask

  task automatic apply_reset();
    watch_unknown = 1'b0;
    rst_n = 1'b0;
    ref_skip = 0;
    word_offset = 0.0;
    word_stop = 1'b0;
    force_dec = 0;
    #1;
    watch_unknown = 1'b1;
    #20000;
    rst_n = 1'b1;
  endtask

  // Start delay of the replica that puts its first rising ckl edge lead_ps
  // after bbpd A's sampling point, for a reset applied now at the preset code
  function automatic real lead_start(input real lead_ps);
    real release_time, start;
    release_time = $realtime + 20001.0;
    start = 1000.0 + ref_shift + DetSkew + lead_ps - release_time - RefPeriod / 2.0;
    start = start - RefPeriod * $floor(start / RefPeriod);
    return start + RefPeriod;
  endfunction

  // Preset inputs, held in reset
  task automatic hold_preset();
    rst_n             = 1'b0;
    preset            = 1'b1;
    preset_range_rep  = 2'd2;
    preset_range_main = 2'd3;
    preset_band_rep   = 4'd5;
    preset_code_rep   = 10'd500;
    preset_band_main  = 4'd6;
    preset_code_main  = 10'd520;
    preset_det        = 9'h105;
    phase             = 5'd13;
    inj_en_cfg        = 1'b1;
  endtask

  // Inputs change while reset holds every domain
  task automatic start_preset(input real rep_error_lsb, input real main_error_lsb);
    hold_preset();
    rep_needed        = 500.0 + rep_error_lsb;
    main_needed       = 520.0 + main_error_lsb;
    apply_reset();
  endtask

  // Sends the bench to lock from a preset and reports whether it locked
  task automatic lock_from_preset(output bit locked);
    int taken;
    start_preset(6.4, 4.0);
    wait (div_rst === 1'b0);
    wait_lock(1'b1, LockLimit, taken);
    locked = (lock === 1'b1);
  endtask

  // A preset starts in tracking gains. From a replica 32 ps early, as the
  // loop bench starts it, the replica's code stays within the proportional
  // step and the modulator's LSB of the preset, and the main code holds.
  task automatic case_preset_codes();
    int  first_rep, first_main, rep_sum, outside, samples, band, rises_start;
    real rep_mean;
    $display("case preset_codes");
    band = kp_lsb() + 1;
    rep_start = lead_start(-32.0);
    start_preset(0.0, 0.0);
    wait (div_rst === 1'b0);
    cycles(2);
    first_rep  = code_rep;
    first_main = code_main;
    rises_start = ckl_rises;
    check(first_rep >= 500 - band && first_rep <= 500 + band && first_main == 520,
          $sformatf("codes %0d and %0d just after the preset of 500 and 520", first_rep, first_main));
    rep_sum = 0;
    outside = 0;
    samples = 200;
    // 32 ps take about 32 cycles of proportional steps to pull in
    repeat (64 + samples) begin
      @(posedge ckl);
      if (ckl_rises > rises_start + 64) rep_sum += code_rep;
      if (code_rep < 500 - band || code_rep > 500 + band) outside++;
    end
    rep_mean = $itor(rep_sum) / samples;
    $display("  replica code mean %0.3f over %0d cycles after the pull-in, %0d beyond %0d LSB", rep_mean,
             samples, outside, band);
    check(outside == 0 && rep_mean > 499.75 && rep_mean < 500.25,
          "replica code within the proportional step of the preset and its mean within a quarter LSB");
    check(code_main == 520, $sformatf("main code %0d holds the preset of 520", code_main));
    rep_start = 600.0;
  endtask

  // Proportional step of the tracking gains in whole LSB
  function automatic int kp_lsb();
    return 1 << (u_dut.KpShiftTrack - 16);
  endfunction

  // Ring controls against the preset inputs, the replica's code exactly or
  // within an LSB once its loop runs
  function automatic bit at_preset(input int code_tolerance);
    return range_rep === preset_range_rep && band_rep === preset_band_rep &&
           range_main === preset_range_main && band_main === preset_band_main &&
           code_main === preset_code_main && det === preset_det &&
           quad === phase[4:3] && det_sel === phase[3] && inj_en === inj_en_cfg &&
           !$isunknown(code_rep) && code_rep <= preset_code_rep + code_tolerance &&
           code_rep + code_tolerance >= preset_code_rep;
  endfunction

  // Under preset the outputs carry the preset codes from reset on, through
  // the load and after it
  task automatic case_preset_reset();
    bit in_reset, before_load, after_load, known;
    int edges;
    $display("case preset_reset");
    watch_unknown = 1'b0;
    hold_preset();
    rep_needed        = 500.0;
    main_needed       = 520.0;
    rep_start         = lead_start(-32.0);
    #1;
    watch_unknown = 1'b1;
    in_reset = at_preset(0) && unknown_now == '0;
    #10000;
    in_reset = in_reset && at_preset(0) && unknown_now == '0;
    #10000;
    in_reset = in_reset && at_preset(0) && unknown_now == '0 && div_rst === 1'b1;
    check(in_reset, "outputs at the preset inputs and known during reset");
    rst_n = 1'b1;
    before_load = 1'b1;
    after_load = 1'b1;
    known = 1'b1;
    edges = 0;
    repeat (200) begin
      @(ckl);
      #1;
      if (unknown_now != '0) known = 1'b0;
      if (u_dut.loaded_out_q !== 1'b1) begin
        if (!at_preset(0)) before_load = 1'b0;
        edges++;
      end else if (!at_preset(kp_lsb() + 1)) begin
        after_load = 1'b0;
      end
    end
    $display("  load reached the outputs %0d ckl edges after reset", edges);
    check(before_load && edges >= 2, "outputs at the preset inputs from reset to the load");
    check(after_load,
          "outputs at the preset inputs after the load, the replica's code within the proportional step");
    check(known, "no output unknown after reset");
    rep_start = 600.0;
  endtask

  // Main code's move against the replica integral's move, scaled by the ratio
  function automatic bit follows(input real main_moved, input real rep_moved, input real ratio,
                                 input real tolerance);
    return main_moved >= ratio * rep_moved - tolerance &&
           main_moved <= ratio * rep_moved + tolerance;
  endfunction

  // ---------------------------------------------------------------------------
  // Start-up
  // ---------------------------------------------------------------------------

  task automatic case_reset();
    int taken, rises;
    $display("case reset");
    en = 1'b1;
    preset = 1'b0;
    gain_ratio = 8'd64;
    lost_lock_clear = 1'b0;
    inj_en_cfg = 1'b0;
    phase = 5'd0;
    preset_range_rep = 2'd3;
    preset_range_main = 2'd0;
    preset_band_rep = 4'd3;
    preset_code_rep = 10'd100;
    preset_band_main = 4'd3;
    preset_code_main = 10'd100;
    preset_det = 9'd0;
    rst_n = 1'b0;
    #1;
    watch_unknown = 1'b1;
    #20000;
    check(unknown_now == '0, "every output known during reset");
    check(ring_en === 1'b1 && div_rst === 1'b1, "ring_en high and div_rst held during reset");
    check(range_rep == 2'd1 && range_main == 2'd1 && band_rep == 4'd8 && code_rep == 10'd512,
          "replica at range 1, band 8, code 512 in reset");
    check(lor === 1'b1 && lock === 1'b0 && lost_lock === 1'b0, "lor high, lock and lost_lock low in reset");
    rst_n = 1'b1;
    taken = 0;
    while (div_rst !== 1'b0 && taken < 40) begin
      @(posedge ckl);
      taken++;
    end
    check(div_rst === 1'b0 && taken >= 4 && taken <= 16,
          $sformatf("div_rst released %0d ckl cycles after reset", taken));
    rises = ckl_rises;
    #20000;
    check(ckl_rises - rises >= 8, "ckl runs after the dividers are released");
  endtask

  // The reference is absent from reset on, then arrives
  task automatic case_no_reference();
    int taken, rises, words;
    bit high;
    $display("case no_reference");
    rst_n = 1'b0;
    preset = 1'b0;
    ref_skip = 1000000;
    #20000;
    rst_n = 1'b1;
    taken = 0;
    while (div_rst !== 1'b0 && taken < 40) begin
      @(posedge ckl);
      taken++;
    end
    check(div_rst === 1'b0, $sformatf("div_rst released %0d ckl cycles after reset without a reference",
                                      taken));
    high = 1'b1;
    rises = ckl_rises;
    repeat (3000) begin
      @(posedge ckl);
      if (lor !== 1'b1 || lock !== 1'b0) high = 1'b0;
    end
    check(ckl_rises - rises >= 2990, "ckl runs without a reference");
    check(high, "lor stays high with no reference from reset");
    @(posedge ckl);
    ref_skip = 0;
    wait_lor(1'b0, 400, taken);
    $display("  lor fell %0d ckl cycles after the reference arrived", taken);
    check(lor === 1'b0 && taken >= 64 && taken <= 200,
          "lor falls once a whole reference window has been counted");
  endtask

  task automatic case_no_preset();
    bit idle;
    int taken;
    $display("case no_preset");
    rst_n = 1'b0;
    preset = 1'b0;
    apply_reset();
    wait (div_rst === 1'b0);
    wait_lor(1'b0, 400, taken);
    check(lor === 1'b0, $sformatf("lor falls %0d ckl cycles after reset", taken));
    idle = 1'b1;
    repeat (3000) begin
      @(posedge ckl);
      if (lock !== 1'b0 || track !== 1'b0 || lor !== 1'b0 || inj_en !== 1'b0) idle = 1'b0;
      if (code_rep != 10'd512 || band_rep != 4'd8 || code_main != 10'd512) idle = 1'b0;
    end
    check(idle, "without preset the logic waits at band 8, code 512 with lock low");
  endtask

  // ---------------------------------------------------------------------------
  // Acquisition
  // ---------------------------------------------------------------------------

  task automatic case_acquire();
    int  taken;
    real rep_shift_lsb;
    $display("case acquire");
    rep_start = 1300.0;
    start_preset(6.4, 4.0);
    wait (div_rst === 1'b0);
    cycles(8);
    check(range_rep == 2'd2 && range_main == 2'd3 && band_rep == 4'd5 && band_main == 4'd6 &&
          det == 9'h105, "preset ranges, bands and detune loaded");
    check(quad == 2'b01 && det_sel == 1'b1 && inj_en == 1'b1,
          "quad from phase[4:3], det_sel on the injected half, injection on");
    check(u_dut.u_loop.gains_track === 1'b1, "preset starts in tracking gains");
    wait_lock(1'b1, LockLimit, taken);
    $display("  lock after %0d ckl cycles", taken);
    cycles(1000);
    stats_clear();
    stats_on = 1'b1;
    code_stats(4000);
    stats_on = 1'b0;
    $display("  replica phase error mean %0.3f ps, rms %0.3f ps, worst %0.3f ps",
             err_mean(), err_rms(), err_max);
    $display("  code_rep mean %0.3f (needed %0.3f), %0d changes; code_main %0d, %0d changes",
             code_rep_mean, rep_needed, rep_changes, code_main, main_changes);
    check(phase_locked(), "replica phase locked within its limit cycle");
    check(code_rep_mean > rep_needed - 0.3 && code_rep_mean < rep_needed + 0.3,
          "replica code settles on the needed code");
    check(rep_changes > 400, "replica code dithered by the proportional path and modulator");
    check(main_changes <= 4, "main code free of the dither and modulator toggling");
    rep_shift_lsb = code_rep_mean - 500.0;
    check(follows(code_main - 520.0, rep_shift_lsb, 1.0, 1.0),
          $sformatf("main code moved by the replica's integral change (%0d against %0.2f)",
                    code_main - 520, rep_shift_lsb));
    check(lock === 1'b1 && lor === 1'b0 && lost_lock === 1'b0, "lock asserted after tracking");
    rep_start = 600.0;
  endtask

  // Both rings start a share of frequency off their preset codes. Lock must
  // not rise before the replica is phase locked.
  real false_lock_error;

  task automatic acquire_far(input real share, output bit locked, output int lock_time,
                             output real main_moved, output real rep_moved);
    real lsb;
    lsb = share / DacGain;
    start_preset(lsb, lsb + 4.0);
    wait (div_rst === 1'b0);
    wait_lock(1'b1, 3 * LockLimit, lock_time);
    phase_stats(8);
    false_lock_error = err_max;
    phase_stats(500);
    locked = lock === 1'b1 && phase_locked() && false_lock_error < 20.0;
    code_stats(2000);
    rep_moved = code_rep_mean - 500.0;
    main_moved = code_main - 520.0;
  endtask

  task automatic case_acquire_far();
    real shares[4];
    bit  locked;
    int  taken;
    real main_moved, rep_moved;
    $display("case acquire_far");
    shares = '{0.04, -0.04, 0.10, -0.10};
    for (int i = 0; i < 4; i++) begin
      acquire_far(shares[i], locked, taken, main_moved, rep_moved);
      $display("  %0.1f%% off: lock after %0d cycles, error at lock %0.1f ps, replica moved %0.1f, main %0.0f",
               100.0 * shares[i], taken, false_lock_error, rep_moved, main_moved);
      check(locked, $sformatf("acquires from %0.0f%% off with lock only once the replica is phase locked",
                              100.0 * shares[i]));
      check(follows(main_moved, rep_moved, 1.0, 1.5),
            $sformatf("main code follows the acquisition from %0.0f%% off", 100.0 * shares[i]));
    end
  endtask

  // Start errors across a whole band step of 8.5%
  task automatic case_band_sweep();
    bit  locked, all_locked, all_follow;
    int  taken, worst;
    real share, main_moved, rep_moved;
    $display("case band_sweep");
    all_locked = 1'b1;
    all_follow = 1'b1;
    worst = 0;
    for (int i = 0; i <= 8; i++) begin
      share = -0.085 + 0.02125 * i;
      rep_start = 300.0 + 200.0 * i;
      acquire_far(share, locked, taken, main_moved, rep_moved);
      $display("  %0.2f%% off: lock after %0d cycles, error at lock %0.1f ps", 100.0 * share, taken,
               false_lock_error);
      if (!locked) all_locked = 1'b0;
      if (!follows(main_moved, rep_moved, 1.0, 1.5)) all_follow = 1'b0;
      if (taken > worst) worst = taken;
    end
    rep_start = 600.0;
    $display("  slowest lock %0d ckl cycles", worst);
    check(all_locked, "acquires from every start error across a band step");
    check(all_follow, "main code follows every acquisition across a band step");
  endtask

  // Acquisition from phases across the ckl period and from frequency errors,
  // with and without detector noise
  task automatic case_acquire_sweep();
    real errors[8];
    int  lock_time, worst;
    bit  all_locked;
    $display("case acquire_sweep");
    errors = '{20.0, -20.0, 5.0, -5.0, 12.0, -12.0, 0.0, 40.0};
    worst = 0;
    all_locked = 1'b1;
    for (int i = 0; i < 8; i++) begin
      rep_start = 300.0 + 250.0 * i;
      det_sigma = (i % 2 == 0) ? 1.0 : 0.0;
      start_preset(errors[i], 4.0);
      wait (div_rst === 1'b0);
      wait_lock(1'b1, LockLimit, lock_time);
      phase_stats(500);
      $display("  start %0.0f ps, error %0.1f LSB, noise %0.1f ps: lock after %0d cycles,",
               rep_start, errors[i], det_sigma, lock_time);
      $display("    phase error mean %0.3f ps, rms %0.3f ps", err_mean(), err_rms());
      if (lock !== 1'b1 || !phase_locked()) all_locked = 1'b0;
      if (lock_time > worst) worst = lock_time;
    end
    rep_start = 600.0;
    det_sigma = 1.0;
    $display("  slowest lock %0d ckl cycles", worst);
    check(all_locked, "replica locks from every start phase and error, with and without noise");
  endtask

  // ---------------------------------------------------------------------------
  // Tracking
  // ---------------------------------------------------------------------------

  task automatic case_drift();
    int  main_start, main_moved, crossings;
    logic [9:0] main_prev;
    real rep_start_mean, ramp;
    $display("case drift");
    code_stats(2000);
    rep_start_mean = code_rep_mean;
    main_start = code_main;
    stats_clear();
    stats_on = 1'b1;
    // Both rings drift by 1.5 LSB over 40000 cycles
    ramp = 1.5 / 40000.0;
    crossings = 0;
    main_prev = code_main;
    repeat (40000) begin
      @(posedge ckl);
      rep_needed += ramp;
      main_needed += ramp;
      if (code_main != main_prev) crossings++;
      main_prev = code_main;
    end
    stats_on = 1'b0;
    $display("  main code changed %0d times while the integral crossed one or two LSB", crossings);
    check(crossings >= 1 && crossings <= 4,
          "main code steps with the integral, not with the proportional dither");
    $display("  phase error during the ramp mean %0.3f ps, rms %0.3f ps, worst %0.3f ps",
             err_mean(), err_rms(), err_max);
    check(err_max < 3.0 * LockedRms, "replica stays locked through a drift of 1.5 LSB");
    cycles(3000);
    code_stats(4000);
    main_moved = int'(code_main) - main_start;
    $display("  code_rep mean moved %0.3f, code_main moved %0d",
             code_rep_mean - rep_start_mean, main_moved);
    check(follows(main_moved, code_rep_mean - rep_start_mean, 1.0, 1.0) &&
          code_main != main_start, "main code follows the integral drift");
    check(lock === 1'b1 && lost_lock === 1'b0 && lor === 1'b0, "lock held through the drift");
  endtask

  // The integral settles at a whole code and at the main code's hysteresis
  // threshold, and the main code must not chatter at either
  task automatic case_chatter();
    real errors[2];
    int  taken, counts[2];
    $display("case chatter");
    errors = '{3.0, 3.75};
    counts = '{20000, 10000};
    for (int i = 0; i < 2; i++) begin
      start_preset(errors[i], 7.0);
      wait (div_rst === 1'b0);
      wait_lock(1'b1, LockLimit, taken);
      cycles(2000);
      code_stats(counts[i]);
      $display("  integral near %0.2f: main code changed %0d times in %0d cycles, code_rep mean %0.3f",
               500.0 + errors[i], main_changes, counts[i], code_rep_mean);
      check(lock === 1'b1 && main_changes <= 2,
            $sformatf("main code still with the integral at %0.2f LSB", 500.0 + errors[i]));
    end
  endtask

  // Starts both rings at the fitted DAC gain of the worst corner, the
  // replica at a multiple of its fitted walk and the main ring at the fitted
  // walk, from a preset 32 ps early as the loop bench starts. At three
  // times the walk the main ring's own injection no longer holds bbpd B's
  // decision on the quadrant's side, a slip of the main ring that says
  // nothing of the replica's loop.
  task automatic start_walk(input real scale, output bit locked, output int taken);
    walk_ps      = scale * fitted_walk;
    main_walk_ps = fitted_walk;
    rep_gain  = fitted_gain;
    main_gain = fitted_gain;
    rep_start = lead_start(-32.0);
    start_preset(0.0, 0.0);
    wait (div_rst === 1'b0);
    wait_lock(1'b1, 3 * LockLimit, taken);
    locked = (lock === 1'b1);
  endtask

  // Both rings at the fitted walk and DAC gain of the worst corner for the
  // lock monitors' cases. A replica locked under the walk is judged against
  // the linearised loop's error, since its own walk, not the limit cycle,
  // then sets its phase error.
  task automatic start_fitted_walk();
    walk_ps      = fitted_walk;
    main_walk_ps = fitted_walk;
    rep_gain     = fitted_gain;
    main_gain    = fitted_gain;
    locked_rms   = (1.5 * table_error > LockedRms) ? 1.5 * table_error : LockedRms;
    locked_mean  = (0.5 * table_error > LockedMean) ? 0.5 * table_error : LockedMean;
  endtask

  task automatic stop_walk();
    locked_rms   = LockedRms;
    locked_mean  = LockedMean;
    walk_ps      = 0.0;
    main_walk_ps = 0.0;
    rep_gain  = DacGain;
    main_gain = DacGain;
    rep_start = 600.0;
  endtask

  // Replica phase over reference phase under the fitted walk, at multiples
  // of the linearised bandwidth. Each point holds a whole number of
  // modulation periods. The modulation of 5 ps stays small against the
  // replica's own error of about 20 ps, since a larger one lowers the
  // decision's gain (20 ps read 12.7 MHz where 5 ps read 19.2).
  localparam real BandwidthTolerance = 0.25;
  localparam real ErrorTolerance     = 0.3;

  task automatic case_bandwidth();
    real multiples[4];
    real freqs[4];
    real gains[4];
    real h_re, h_im, p_re, p_im, denom, expected;
    int  period, count, taken;
    bit  locked;
    $display("case bandwidth");
    if (fitted_walk <= 0.0 || table_bandwidth <= 0.0) begin
      check(1'b0, "bandwidth measured under the fitted walk");
      return;
    end
    expected = table_bandwidth;
    bandwidth_linear_mhz = expected;
    start_walk(1.0, locked, taken);
    check(locked, $sformatf("locked under the walk of %0.3f ps after %0d cycles", walk_ps, taken));
    multiples = '{0.5, 1.0, 2.0, 4.0};
    for (int i = 0; i < 4; i++) begin
      period  = $rtoi(1.0e6 / RefPeriod / (multiples[i] * expected) + 0.5);
      freqs[i] = 1.0e6 / RefPeriod / period;
      count   = period * ((64000 + period - 1) / period);
      pm_freq = freqs[i] * 1.0e-6;
      pm_amp  = 5.0;
      cycles(4 * period + 200);
      phase_stats(count);
      p_re = corr_pm_sin;
      p_im = corr_pm_cos;
      h_re = corr_rep_sin;
      h_im = corr_rep_cos;
      denom = p_re * p_re + p_im * p_im;
      gains[i] = $sqrt((h_re * h_re + h_im * h_im) / denom);
      $display("  %0.2f MHz: replica phase over reference phase %0.3f (%0.2f dB)",
               freqs[i], gains[i], 20.0 * $log10(gains[i]));
    end
    pm_amp = 0.0;
    pm_freq = 0.0;
    bandwidth_mhz = 0.0;
    for (int i = 0; i < 3; i++) begin
      if (bandwidth_mhz == 0.0 && gains[i] >= 0.7071 && gains[i + 1] < 0.7071) begin
        bandwidth_mhz = freqs[i] * $pow(freqs[i + 1] / freqs[i],
                        (gains[i] - 0.7071) / (gains[i] - gains[i + 1]));
      end
    end
    $display("  tracking bandwidth %0.2f MHz under a walk of %0.3f ps (%s), linearised %0.2f MHz",
             bandwidth_mhz, walk_ps, fitted_corner, expected);
    check(bandwidth_mhz > (1.0 - BandwidthTolerance) * expected &&
          bandwidth_mhz < (1.0 + BandwidthTolerance) * expected,
          $sformatf("tracking bandwidth within %0.0f%% of the linearised loop", 100.0 * BandwidthTolerance));
    cycles(1000);
    check(lock === 1'b1 && lost_lock === 1'b0, "lock held through the modulation");
    stop_walk();
  endtask

  // 40000 cycles under the walk, with no fall of lock or track
  task automatic case_walk(input real scale, input real expected, input string name, output real rms);
    bit  locked, lock_prev, track_prev;
    int  taken, lock_drops, track_drops;
    $display("case %s", name);
    rms = 0.0;
    if (fitted_walk <= 0.0 || expected <= 0.0) begin
      check(1'b0, "walk of the worst corner given");
      return;
    end
    start_walk(scale, locked, taken);
    check(locked, $sformatf("locked under a walk of %0.3f ps after %0d cycles", walk_ps, taken));
    lock_drops = 0;
    track_drops = 0;
    lock_prev = lock;
    track_prev = track;
    stats_clear();
    stats_on = 1'b1;
    repeat (WalkCycles) begin
      @(posedge ckl);
      if (lock_prev === 1'b1 && lock !== 1'b1) lock_drops++;
      if (track_prev === 1'b1 && track !== 1'b1) track_drops++;
      lock_prev = lock;
      track_prev = track;
    end
    stats_on = 1'b0;
    rms = err_rms();
    walk_drops += lock_drops + track_drops;
    $display("  replica error rms %0.1f ps (linearised %0.1f ps), worst %0.1f ps over %0d cycles",
             rms, expected, err_max, WalkCycles);
    check(lock_drops == 0 && lost_lock === 1'b0 && lor === 1'b0,
          $sformatf("no lock drop in %0d cycles (%0d drops)", WalkCycles, lock_drops));
    check(track_drops == 0, $sformatf("no track drop in %0d cycles (%0d drops)", WalkCycles, track_drops));
    check(rms > (1.0 - ErrorTolerance) * expected && rms < (1.0 + ErrorTolerance) * expected,
          $sformatf("replica error within %0.0f%% of the linearised loop", 100.0 * ErrorTolerance));
    stop_walk();
  endtask

  // An edge missing every 12 cycles during acquisition, and lock must stay
  // low. Every case also counts lock while the check is not armed.
  task automatic case_missing_acquire();
    int  taken;
    bit  never, unarmed;
    $display("case missing_acquire");
    start_preset(12.0, 4.0);
    skip_every = 12;
    wait (div_rst === 1'b0);
    never = 1'b1;
    unarmed = 1'b1;
    repeat (2 * LockLimit) begin
      @(posedge ckl);
      if (lock !== 1'b0) never = 1'b0;
      if (u_dut.u_seq.armed_q !== 1'b0) unarmed = 1'b0;
    end
    $display("  missing-edge check armed during the case: %0d", !unarmed);
    check(never, "lock stays low with an edge missing every 12 cycles");
    skip_every = 0;
    wait_lock(1'b1, 3 * LockLimit, taken);
    check(lock === 1'b1, $sformatf("lock asserted %0d cycles after the edges return", taken));
  endtask

  // ---------------------------------------------------------------------------
  // Reference faults
  // ---------------------------------------------------------------------------

  // Reference cycles from the first missing edge to lock falling
  task automatic missing_to_lock(output int lor_cycles);
    int taken;
    taken = 0;
    while (lock !== 1'b0 && taken < 200) begin
      @(negedge lock or posedge ckl);
      taken++;
    end
    lor_cycles = $rtoi($ceil(($realtime - first_skip_time) / RefPeriod));
    if (lor_cycles > lor_cycles_worst) lor_cycles_worst = lor_cycles;
    $display("  lock fell %0d reference cycles after the missing edge", lor_cycles);
  endtask

  // One missing edge. The reference window holds one cycle more, inside its
  // limit, so lor stays low and the loss of lock is recorded.
  task automatic case_missing_edge();
    int  taken, lor_cycles, held_rep, held_main;
    bit  rep_held, main_held, no_lor;
    $display("case missing_edge");
    check(lock === 1'b1 && lost_lock === 1'b0, "locked before the reference fails");
    @(posedge ckl);
    ref_skip = 1;
    wait (skipping);
    missing_to_lock(lor_cycles);
    check(lock === 1'b0 && lor_cycles <= 8, "lock cleared within 8 reference cycles");
    cycles(3);
    held_rep = code_rep;
    held_main = code_main;
    rep_held = 1'b1;
    main_held = 1'b1;
    no_lor = 1'b1;
    repeat (60) begin
      @(posedge ckl);
      if (code_rep != held_rep) rep_held = 1'b0;
      if (code_main != held_main) main_held = 1'b0;
      if (lor !== 1'b0) no_lor = 1'b0;
    end
    check(rep_held && main_held, "codes held after the missing edge");
    taken = 0;
    while (lock !== 1'b1 && taken < LockLimit) begin
      @(posedge ckl);
      taken++;
      if (lor !== 1'b0) no_lor = 1'b0;
    end
    check(no_lor, "lor stays low for one missing edge");
    check(lock === 1'b1 && lost_lock === 1'b1, "lock returns, lost_lock records the drop");
    phase_stats(1000);
    check(phase_locked(), "replica locked again after the missing edge");

    // lost_lock is cleared by a write of 1
    off_edge();
    lost_lock_clear = 1'b1;
    cycles(4);
    off_edge();
    lost_lock_clear = 1'b0;
    cycles(4);
    check(lost_lock === 1'b0 && lock === 1'b1, "a write of 1 clears lost_lock");
  endtask

  // The reference stops for many edges and returns with a phase jump
  task automatic case_reference_stop();
    int  taken, lor_cycles, held_rep, held_main, rises;
    bit  rep_held, main_held;
    real t_lor;
    $display("case reference_stop");
    check(lock === 1'b1 && lost_lock === 1'b0, "locked before the reference stops");
    @(posedge ckl);
    ref_skip = 3000;
    wait (skipping);
    ref_shift = ref_shift + 700.0;
    missing_to_lock(lor_cycles);
    check(lock === 1'b0 && lor_cycles <= 8, "lock cleared within 8 reference cycles");
    wait_lor(1'b1, 200, taken);
    t_lor = ($realtime - first_skip_time) / RefPeriod;
    $display("  lor rose %0.1f reference cycles after the first missing edge", t_lor);
    check(lor === 1'b1 && t_lor <= 64.0 + 2.0 + 6.0,
          "lor set within a window and two cycles of the last reference mark");
    // The replica's walk can step the main code in the cycles before the
    // freeze, so both codes are taken once lor is high
    cycles(3);
    held_rep = code_rep;
    held_main = code_main;
    rep_held = 1'b1;
    main_held = 1'b1;
    rises = ckl_rises;
    while (ref_skip > 0) begin
      @(posedge ckl);
      if (code_rep != held_rep) rep_held = 1'b0;
      if (code_main != held_main) main_held = 1'b0;
      if (track !== 1'b0 || lor !== 1'b1) rep_held = 1'b0;
    end
    check(ckl_rises - rises >= 2900, "ckl keeps running without the reference");
    check(rep_held && main_held, $sformatf("integral frozen and codes held while lor is high (%0d %0d)",
                                           rep_held, main_held));
    wait_lor(1'b0, 400, taken);
    $display("  lor cleared %0d ckl cycles after the reference returned", taken);
    check(lor === 1'b0 && taken >= 64 && taken <= 200, "lor cleared once a whole window is counted");
    wait_lock(1'b1, LockLimit, taken);
    check(lock === 1'b1 && lost_lock === 1'b0, "lock asserted again, lost_lock not set by the reference");
    phase_stats(1000);
    $display("  phase error after recovery mean %0.3f ps, rms %0.3f ps", err_mean(), err_rms());
    check(phase_locked(), "replica locked again after recovery");
  endtask

  // Both rings drift while the reference is away, and the main code must
  // take the replica's whole reacquired change, scaled by the gain ratio
  task automatic case_drift_reacquire(input real drift, input real ratio);
    int  taken, main_start, main_moved;
    real rep_mean_start;
    bit  locked;
    $display("case drift_reacquire, %0.1f LSB at a gain ratio of %0.2f", drift, ratio);
    off_edge();
    gain_ratio = $rtoi(ratio * 64.0);
    main_gain = DacGain / ratio;
    lock_from_preset(locked);
    check(locked, "locked from preset");
    cycles(1000);
    code_stats(2000);
    rep_mean_start = code_rep_mean;
    main_start = code_main;
    @(posedge ckl);
    ref_skip = 2000;
    wait (skipping);
    repeat (1000) begin
      @(posedge ckl);
      rep_needed += drift / 1000.0;
      main_needed += ratio * drift / 1000.0;
    end
    wait (!skipping);
    wait_lock(1'b1, LockLimit, taken);
    cycles(2000);
    code_stats(4000);
    main_moved = int'(code_main) - main_start;
    $display("  replica moved %0.2f, main moved %0d", code_rep_mean - rep_mean_start, main_moved);
    check(lock === 1'b1 && lost_lock === 1'b0, "lock asserted again after the drift");
    check(follows(main_moved, code_rep_mean - rep_mean_start, ratio, 1.0),
          "main code took the replica's change across the reacquisition");
    phase_stats(1000);
    check(phase_locked(), "replica locked after the drift");
    off_edge();
    gain_ratio = 8'd64;
    main_gain = DacGain;
  endtask

  // ---------------------------------------------------------------------------
  // Lock faults
  // ---------------------------------------------------------------------------

  // A frequency step of both rings beyond what tracking follows
  task automatic case_step(input real lsb, input string name);
    int  taken;
    bit  no_lor;
    $display("case %s", name);
    clear_lost();
    check(lock === 1'b1 && lost_lock === 1'b0, "locked before the step");
    @(posedge ckl);
    rep_needed = rep_needed + lsb;
    main_needed = main_needed + lsb;
    no_lor = 1'b1;
    taken = 0;
    while (lock !== 1'b0 && taken < 2000) begin
      @(posedge ckl);
      taken++;
      if (lor !== 1'b0) no_lor = 1'b0;
    end
    $display("  lock fell %0d ckl cycles after the step", taken);
    check(lock === 1'b0, "lock cleared");
    // A replica that slipped past the missing-edge check is told from a lost
    // reference only once a whole reference window has been counted
    taken = 0;
    while (lost_lock !== 1'b1 && taken < 3 * 64) begin
      @(posedge ckl);
      taken++;
      if (lor !== 1'b0) no_lor = 1'b0;
    end
    check(lost_lock === 1'b1, $sformatf("lost_lock set %0d cycles later", taken));
    taken = 0;
    while (lock !== 1'b1 && taken < LockLimit) begin
      @(posedge ckl);
      taken++;
      if (lor !== 1'b0) no_lor = 1'b0;
    end
    check(lock === 1'b1 && no_lor, "replica reacquired and locked without a false lor");
    phase_stats(1000);
    check(phase_locked(), "replica phase locked after the step");
  endtask

  // A frequency step that tracking follows without a slip
  task automatic case_step_followed(input real lsb);
    int  main_start;
    real rep_mean_start;
    $display("case step_followed");
    clear_lost();
    check(lock === 1'b1 && lost_lock === 1'b0, "locked before the step");
    code_stats(1000);
    rep_mean_start = code_rep_mean;
    main_start = code_main;
    @(posedge ckl);
    rep_needed = rep_needed + lsb;
    main_needed = main_needed + lsb;
    watch(3000);
    code_stats(2000);
    $display("  replica moved %0.2f, main moved %0d for a step of %0.1f LSB",
             code_rep_mean - rep_mean_start, int'(code_main) - main_start, lsb);
    check(kept_lock && !saw_lost && !saw_lor, "a step of 3 LSB keeps lock");
    check(follows(int'(code_main) - main_start, code_rep_mean - rep_mean_start, 1.0, 1.0) &&
          follows(code_rep_mean - rep_mean_start, lsb, 1.0, 0.3),
          "replica's integral and main code take the step");
  endtask

  task automatic case_count();
    int  taken;
    $display("case count");
    clear_lost();
    check(lock === 1'b1 && lost_lock === 1'b0, "locked before the count checks");

    // ckword 1.2% fast gives window counts one apart, which is not a loss of lock
    word_offset = 0.012;
    watch(1000);
    word_offset = 0.0;
    check(kept_lock && !saw_lost, "count difference of 1 keeps lock");

    // Count windows do not restart on a phase step, so a ckword jump of three
    // cycles at a step is seen
    cycles(300);
    off_edge();
    phase = 5'd14;
    word_jump = 3;
    wait_lock(1'b0, 300, taken);
    check(quad == 2'b01 && det_sel == 1'b1, "quad and det_sel held by a step inside the quadrant");
    check(lock === 1'b0 && lost_lock === 1'b1, "ckword jump at a phase step clears lock");
    wait_lock(1'b1, LockLimit, taken);
    clear_lost();

    // ckword 3.2% fast gives windows of 62 ckl cycles, a difference of 2
    word_offset = 0.032;
    wait_lock(1'b0, 300, taken);
    $display("  lock fell %0d ckl cycles after the ckword error began", taken);
    check(lock === 1'b0 && lost_lock === 1'b1 && lor === 1'b0,
          "count difference of 2 clears lock and sets lost_lock");
    word_offset = 0.0;
    wait_lock(1'b1, LockLimit, taken);
    check(lock === 1'b1 && lost_lock === 1'b1, "lock returns, lost_lock stays set");
  endtask

  // The main divider stops
  task automatic case_word_stop();
    int  taken;
    bit  no_lor;
    $display("case word_stop");
    check(lock === 1'b1, "locked before ckword stops");
    clear_lost();
    word_stop = 1'b1;
    wait_lock(1'b0, 400, taken);
    $display("  lock fell %0d ckl cycles after ckword stopped", taken);
    check(lock === 1'b0 && lost_lock === 1'b1 && taken <= 2 * 64 + 70,
          "a stopped ckword clears lock within two reference windows and sets lost_lock");
    no_lor = 1'b1;
    repeat (1000) begin
      @(posedge ckl);
      if (lock !== 1'b0) no_lor = 1'b0;
      if (lor !== 1'b0) no_lor = 1'b0;
    end
    check(no_lor, "lock stays low and lor low while ckword is stopped");
    word_stop = 1'b0;
    wait_lock(1'b1, LockLimit, taken);
    check(lock === 1'b1, "lock returns with ckword");
  endtask

  // Injection turned off
  task automatic case_injection_off();
    int  taken;
    bit  low;
    $display("case injection_off");
    check(lock === 1'b1, "locked before injection is turned off");
    clear_lost();
    off_edge();
    inj_en_cfg = 1'b0;
    wait_lock(1'b0, 20, taken);
    check(lock === 1'b0 && lost_lock === 1'b1 && inj_en === 1'b0,
          $sformatf("injection off clears lock within %0d cycles and sets lost_lock", taken));
    low = 1'b1;
    repeat (2000) begin
      @(posedge ckl);
      if (lock !== 1'b0) low = 1'b0;
    end
    check(low, "lock stays low with injection off");
    off_edge();
    inj_en_cfg = 1'b1;
    wait_lock(1'b1, LockLimit, taken);
    check(lock === 1'b1, "lock returns with injection");
  endtask

  task automatic case_slip();
    int  taken;
    $display("case slip");
    check(lock === 1'b1 && lost_lock === 1'b0, "locked before the slip checks");

    // One unexpected decision, then two more than 64 cycles apart
    force_dec = 1;
    watch(100);
    force_dec = 1;
    if (kept_lock) watch(200);
    check(kept_lock && !saw_lost, "unexpected decisions more than 64 cycles apart keep lock");

    // Two unexpected decisions 30 cycles apart
    force_dec = 1;
    cycles(30);
    force_dec = 1;
    wait_lock(1'b0, 100, taken);
    check(lock === 1'b0 && lost_lock === 1'b1,
          "two unexpected decisions within 64 cycles clear lock");
    wait_lock(1'b1, LockLimit, taken);
    check(lock === 1'b1 && lost_lock === 1'b1, "lock returns after the slip, lost_lock stays set");
  endtask

  // ---------------------------------------------------------------------------
  // Phase walks
  // ---------------------------------------------------------------------------

  // Waits until the applied phase reaches the phase code, watching lock
  task automatic walk_to(input logic [4:0] target, output bit kept, output int taken);
    kept = 1'b1;
    taken = 0;
    off_edge();
    phase = target;
    while (u_dut.phase_q != target && taken < 2000) begin
      @(posedge ckl);
      taken++;
      if (lock !== 1'b1 || lost_lock !== 1'b0) kept = 1'b0;
    end
    repeat (200) begin
      @(posedge ckl);
      if (lock !== 1'b1 || lost_lock !== 1'b0) kept = 1'b0;
    end
  endtask

  task automatic case_jump16();
    int  taken, first_change, second_change, cycle;
    logic [1:0] quad_prev;
    bit  kept;
    $display("case jump16");
    check(lock === 1'b1 && lost_lock === 1'b0, "locked before the jump");
    off_edge();
    phase = 5'd29;
    kept = 1'b1;
    first_change = 0;
    second_change = 0;
    quad_prev = quad;
    for (cycle = 1; cycle <= 600; cycle++) begin
      @(posedge ckl);
      if (lock !== 1'b1 || lost_lock !== 1'b0) kept = 1'b0;
      if (quad != quad_prev) begin
        if (first_change == 0) first_change = cycle;
        else if (second_change == 0) second_change = cycle;
      end
      quad_prev = quad;
    end
    $display("  quadrant changed after %0d and %0d cycles", first_change, second_change);
    check(quad == 2'b11 && u_dut.phase_q == 5'd29, "phase walked from 13 to 29");
    check(second_change - first_change >= 8 * 16 - 2 && second_change - first_change <= 8 * 16 + 2,
          "one step every 16 cycles");
    check(kept, "a 16-step jump keeps lock");
  endtask

  // The phase code steps as fast as the walk applies it, through the wrap,
  // and the count check must still see a divider fault meanwhile
  task automatic case_walk_fast();
    int  taken;
    bit  kept;
    $display("case walk_fast");
    check(lock === 1'b1 && lost_lock === 1'b0, "locked before the walk");
    kept = 1'b1;
    for (int i = 0; i < 128; i++) begin
      off_edge();
      phase = phase + 5'd1;
      repeat (15) begin
        @(posedge ckl);
        if (lock !== 1'b1 || lost_lock !== 1'b0) kept = 1'b0;
      end
    end
    check(kept, "a step every 16 cycles for four turns keeps lock");
    word_offset = 0.032;
    taken = 0;
    while (lock !== 1'b0 && taken < 400) begin
      off_edge();
      phase = phase + 5'd1;
      repeat (15) @(posedge ckl);
      taken += 16;
    end
    word_offset = 0.0;
    $display("  lock fell %0d cycles after the ckword error began", taken);
    check(lock === 1'b0 && lost_lock === 1'b1, "count check still compares during a fast walk");
    wait_lock(1'b1, LockLimit, taken);
    clear_lost();
  endtask

  task automatic case_walk_jumps();
    int  taken;
    bit  kept, all_kept;
    logic [4:0] targets[7];
    $display("case walk_jumps");
    check(lock === 1'b1 && lost_lock === 1'b0, "locked before the walks");
    all_kept = 1'b1;
    // A walk of 32 single steps downward through the wrap
    for (int i = 0; i < 32; i++) begin
      walk_to(phase - 5'd1, kept, taken);
      if (!kept) all_kept = 1'b0;
    end
    check(all_kept, "a walk of 32 single steps keeps lock");
    targets = '{5'd6, 5'd10, 5'd30, 5'd2, 5'd29, 5'd12, 5'd28};
    all_kept = 1'b1;
    for (int i = 0; i < 7; i++) begin
      walk_to(targets[i], kept, taken);
      if (kept) $display("  jump to %0d walked in %0d cycles, lock held", targets[i], taken);
      else $display("  jump to %0d walked in %0d cycles, lock dropped", targets[i], taken);
      if (!kept) all_kept = 1'b0;
    end
    check(all_kept, "jumps across quadrant changes and the wrap keep lock");
  endtask

  // ---------------------------------------------------------------------------
  // Limits
  // ---------------------------------------------------------------------------

  task automatic case_unlocked();
    bit  never;
    $display("case unlocked");
    // Main ring 80 LSB from its needed code, twice its lock range
    start_preset(3.0, -80.0);
    wait (div_rst === 1'b0);
    never = 1'b1;
    repeat (LockLimit) begin
      @(posedge ckl);
      if (lock !== 1'b0) never = 1'b0;
    end
    check(never, "lock stays low with the main ring outside its lock range");
  endtask

  task automatic case_saturate();
    bit  bounded, rep_end, main_bounded;
    int  taken;
    $display("case saturate");
    rst_n            = 1'b0;
    preset           = 1'b1;
    preset_code_rep  = 10'd1020;
    preset_code_main = 10'd1021;
    rep_needed       = 1030.0;
    main_needed      = 1030.0;
    apply_reset();
    wait (div_rst === 1'b0);
    cycles(10);
    // The replica cannot lock here, so its code swings at its rail
    bounded = 1'b1;
    rep_end = 1'b0;
    main_bounded = 1'b1;
    repeat (4000) begin
      @(posedge ckl);
      if (code_rep < 10'd900) bounded = 1'b0;
      if (code_rep == 10'd1023) rep_end = 1'b1;
      if (code_main < 10'd900) main_bounded = 1'b0;
    end
    check(bounded && rep_end && main_bounded && lock === 1'b0,
          $sformatf("replica and main codes saturate at 1023 without wrapping (%0d %0d %0d)",
                    bounded, rep_end, main_bounded));

    rst_n            = 1'b0;
    preset_code_rep  = 10'd3;
    preset_code_main = 10'd2;
    rep_needed       = -6.0;
    main_needed      = -6.0;
    apply_reset();
    wait (div_rst === 1'b0);
    cycles(10);
    bounded = 1'b1;
    rep_end = 1'b0;
    main_bounded = 1'b1;
    repeat (4000) begin
      @(posedge ckl);
      if (code_rep > 10'd120) bounded = 1'b0;
      if (code_rep == 10'd0) rep_end = 1'b1;
      if (code_main > 10'd120) main_bounded = 1'b0;
    end
    check(bounded && rep_end && main_bounded && lock === 1'b0,
          "replica and main codes saturate at 0 without wrapping");

    // The main ring's code follows the tracked integral into its rails
    rst_n            = 1'b0;
    preset_code_rep  = 10'd1000;
    preset_code_main = 10'd1021;
    rep_needed       = 1006.0;
    main_needed      = 1027.0;
    apply_reset();
    wait (div_rst === 1'b0);
    cycles(3000);
    check(code_main == 10'd1023,
          $sformatf("main code saturates at 1023 without wrapping (%0d)", code_main));

    rst_n            = 1'b0;
    preset_code_rep  = 10'd10;
    preset_code_main = 10'd3;
    rep_needed       = 4.0;
    main_needed      = -3.0;
    apply_reset();
    wait (div_rst === 1'b0);
    cycles(3000);
    check(code_main == 10'd0,
          $sformatf("main code saturates at 0 without wrapping (%0d)", code_main));
  endtask

  task automatic case_enable();
    int rises;
    $display("case enable");
    en = 1'b0;
    #10;
    check(ring_en === 1'b0 && div_rst === 1'b1, "en low stops the rings and holds the dividers");
    #20000;
    rises = ckl_rises;
    #20000;
    check(ckl_rises == rises, "ckl stopped while en is low");
    en = 1'b1;
    preset = 1'b0;
    #60000;
    check(ckl_rises > rises + 8 && code_rep == 10'd512 && lock === 1'b0 && track === 1'b0,
          "en high restarts the rings and the logic from its reset state");
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    bit locked;
    int unknown_outputs;
    if ($test$plusargs("seed")) void'($value$plusargs("seed=%d", seed));
    if ($test$plusargs("ring_seed")) void'($value$plusargs("ring_seed=%d", ring_seed));
    if (!$value$plusargs("walk_ps=%f", fitted_walk) || !$value$plusargs("walk_gain=%f", fitted_gain) ||
        !$value$plusargs("walk_corner=%s", fitted_corner) || !(fitted_walk > 0.0) ||
        !(fitted_gain > 0.0) || !$value$plusargs("table_bandwidth=%f", table_bandwidth) ||
        !$value$plusargs("table_error=%f", table_error) ||
        !$value$plusargs("table_error_triple=%f", table_error_triple)) begin
      fitted_walk = 0.0;
      fitted_gain = 0.0;
    end
    check(fitted_walk > 0.0, $sformatf("fitted walk of the worst corner given (%s, %0.3f ps, %0.3e a LSB)",
                                       fitted_corner, fitted_walk, fitted_gain));

    case_reset();
    case_no_reference();
    case_no_preset();
    case_preset_codes();
    case_preset_reset();
    case_acquire();
    case_drift();
    case_acquire_far();
    case_band_sweep();
    case_acquire_sweep();
    case_chatter();

    case_walk(1.0, table_error, "walk_fitted", walk_rms_ps);
    case_walk(3.0, table_error_triple, "walk_triple", walk_triple_rms_ps);
    case_bandwidth();
    case_missing_acquire();

    lock_from_preset(locked);
    check(locked, "locked from preset");
    case_missing_edge();
    case_reference_stop();
    case_drift_reacquire(12.0, 1.0);
    case_drift_reacquire(-12.0, 0.75);

    lock_from_preset(locked);
    check(locked, "locked again from preset");
    case_step(20.0, "step_half_percent");
    case_step_followed(3.0);
    case_step(10.0, "replica_step");
    case_count();
    case_word_stop();
    case_injection_off();

    lock_from_preset(locked);
    check(locked, "locked again from preset");
    case_slip();
    lock_from_preset(locked);
    check(locked, "locked again from preset");
    case_jump16();
    case_walk_fast();
    case_walk_jumps();

    // Lock monitors and phase walks again under the walk of the worst corner
    if (fitted_walk > 0.0) begin
      $display("cases under the fitted walk of %s", fitted_corner);
      start_fitted_walk();
      lock_from_preset(locked);
      check(locked, "locked from preset under the walk");
      case_missing_edge();
      case_reference_stop();
      lock_from_preset(locked);
      check(locked, "locked again from preset under the walk");
      case_step(20.0, "step_half_percent");
      case_count();
      case_word_stop();
      case_injection_off();
      lock_from_preset(locked);
      check(locked, "locked again from preset under the walk");
      case_slip();
      lock_from_preset(locked);
      check(locked, "locked again from preset under the walk");
      case_jump16();
      case_walk_fast();
      case_walk_jumps();
      stop_walk();
    end

    case_unlocked();
    case_saturate();
    case_enable();

    check(lock_unarmed == 0, $sformatf("lock never high while the missing-edge check is not armed (%0d cycles)",
                                       lock_unarmed));
    unknown_outputs = $countones(unknown_seen);
    if (unknown_outputs != 0) begin
      $display("  FAIL  outputs seen unknown after reset: %b", unknown_seen);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("lor_cycles = %0d", lor_cycles_worst);
    $display("bandwidth_mhz = %0.3f", bandwidth_mhz);
    $display("bandwidth_linear_mhz = %0.3f", bandwidth_linear_mhz);
    $display("walk_rms_ps = %0.2f", walk_rms_ps);
    $display("walk_triple_rms_ps = %0.2f", walk_triple_rms_ps);
    $display("walk_drops = %0d", walk_drops);
    $finish;
  end

  // Every case together must not run away
  initial begin
    #(3.0e9);
    $display("FAIL  bench timed out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
