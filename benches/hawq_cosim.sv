// -----------------------------------------------------------------------------
// hawq_cosim.sv: hawq_logic wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module hawq_cosim #(
  parameter int unsigned GearCycles = 64,
  parameter int unsigned LockCycles = 512
) (
  // Inputs
  input  logic ckl,
  input  logic ref_clk,
  input  logic ckword,
  input  logic rst_n,
  input  logic dec_rep,
  input  logic dec_main,

  // Outputs
  output logic ring_en,
  output logic div_rst,
  output logic range_rep1,
  output logic range_rep0,
  output logic band_rep3,
  output logic band_rep2,
  output logic band_rep1,
  output logic band_rep0,
  output logic code_rep9,
  output logic code_rep8,
  output logic code_rep7,
  output logic code_rep6,
  output logic code_rep5,
  output logic code_rep4,
  output logic code_rep3,
  output logic code_rep2,
  output logic code_rep1,
  output logic code_rep0,
  output logic range_main1,
  output logic range_main0,
  output logic band_main3,
  output logic band_main2,
  output logic band_main1,
  output logic band_main0,
  output logic code_main9,
  output logic code_main8,
  output logic code_main7,
  output logic code_main6,
  output logic code_main5,
  output logic code_main4,
  output logic code_main3,
  output logic code_main2,
  output logic code_main1,
  output logic code_main0,
  output logic det8,
  output logic det7,
  output logic det6,
  output logic det5,
  output logic det4,
  output logic det3,
  output logic det2,
  output logic det1,
  output logic det0,
  output logic det_sel,
  output logic quad1,
  output logic quad0,
  output logic inj_en,
  output logic lock,
  output logic lor,
  output logic lost_lock,
  output logic track
);

  // Configuration from plusargs
  logic       preset;
  logic [1:0] range_rep_cfg;
  logic [3:0] band_rep_cfg;
  logic [9:0] code_rep_cfg;
  logic [1:0] range_main_cfg;
  logic [3:0] band_main_cfg;
  logic [9:0] code_main_cfg;
  logic [8:0] det_cfg;
  logic [4:0] phase_cfg;
  logic [7:0] gain_ratio_cfg;
  logic       inj_en_cfg;

  initial begin
    int value;
    preset         = 1'b0;
    range_rep_cfg  = 2'd1;
    band_rep_cfg   = 4'd8;
    code_rep_cfg   = 10'd512;
    range_main_cfg = 2'd1;
    band_main_cfg  = 4'd8;
    code_main_cfg  = 10'd512;
    det_cfg        = 9'd0;
    phase_cfg      = 5'd0;
    gain_ratio_cfg = 8'd64;          // main over replica DAC gain, 64 for equal rings
    inj_en_cfg     = 1'b0;
    if ($value$plusargs("preset=%d", value))       preset         = (value != 0);
    if ($value$plusargs("range_rep=%d", value))    range_rep_cfg  = value[1:0];
    if ($value$plusargs("band_rep=%d", value))     band_rep_cfg   = value[3:0];
    if ($value$plusargs("code_rep=%d", value))     code_rep_cfg   = value[9:0];
    if ($value$plusargs("range_main=%d", value))   range_main_cfg = value[1:0];
    if ($value$plusargs("band_main=%d", value))    band_main_cfg  = value[3:0];
    if ($value$plusargs("code_main=%d", value))    code_main_cfg  = value[9:0];
    if ($value$plusargs("det=%d", value))          det_cfg        = value[8:0];
    if ($value$plusargs("phase=%d", value))        phase_cfg      = value[4:0];
    if ($value$plusargs("gain_ratio=%d", value))   gain_ratio_cfg = value[7:0];
    if ($value$plusargs("inj_en=%d", value))       inj_en_cfg     = (value != 0);
  end

  // Switching activity for the power estimate
  initial begin
    int start_ns;
    // ngspice evaluates the text after '=' in its model line as an
    // expression, so the file name is fixed rather than passed.
    if ($value$plusargs("vcd_start_ns=%d", start_ns)) begin
      $dumpfile("logic.vcd");
      #(start_ns * 1000);
      $dumpvars(0, u_logic);
    end
  end

  // Phase schedule: the phase code steps by a quadrant every quadrant_ns,
  // from quadrant_start_ns on
  initial begin
    int step_ns;
    int start_ns;
    if ($value$plusargs("quadrant_ns=%d", step_ns)) begin
      if (!$value$plusargs("quadrant_start_ns=%d", start_ns)) start_ns = step_ns;
      #(start_ns * 1000);
      forever begin
        phase_cfg = phase_cfg + 5'd8;
        #(step_ns * 1000);
      end
    end
  end

  // Frequency step: the main code one LSB higher from code_step_ps on
  logic code_step;

  initial begin
    int step_ps;
    code_step = 1'b0;
    if ($value$plusargs("code_step_ps=%d", step_ps)) begin
      #(step_ps);
      code_step = 1'b1;
    end
  end

  // Logic
  logic [1:0] quad;
  logic [9:0] code_main_logic;

  hawq_logic #(
    .GearCycles        (GearCycles),
    .LockCycles        (LockCycles)
  ) u_logic (
    .ckl               (ckl),
    .ref_clk           (ref_clk),
    .ckword            (ckword),
    .rst_n             (rst_n),
    .dec_rep           (dec_rep),
    .dec_main          (dec_main),
    .en                (1'b1),
    .inj_en_cfg        (inj_en_cfg),
    .phase             (phase_cfg),
    .gain_ratio        (gain_ratio_cfg),
    .lost_lock_clear   (1'b0),
    .preset            (preset),
    .preset_range_rep  (range_rep_cfg),
    .preset_band_rep   (band_rep_cfg),
    .preset_code_rep   (code_rep_cfg),
    .preset_range_main (range_main_cfg),
    .preset_band_main  (band_main_cfg),
    .preset_code_main  (code_main_cfg),
    .preset_det        (det_cfg),
    .ring_en           (ring_en),
    .div_rst           (div_rst),
    .range_rep         ({range_rep1, range_rep0}),
    .band_rep          ({band_rep3, band_rep2, band_rep1, band_rep0}),
    .code_rep          ({code_rep9, code_rep8, code_rep7, code_rep6, code_rep5,
                         code_rep4, code_rep3, code_rep2, code_rep1, code_rep0}),
    .range_main        ({range_main1, range_main0}),
    .band_main         ({band_main3, band_main2, band_main1, band_main0}),
    .code_main         (code_main_logic),
    .det               ({det8, det7, det6, det5, det4, det3, det2, det1, det0}),
    .det_sel           (det_sel),
    .quad              (quad),
    .inj_en            (inj_en),
    .lock              (lock),
    .lor               (lor),
    .lost_lock         (lost_lock),
    .track             (track)
  );

  assign {quad1, quad0} = quad;
  assign {code_main9, code_main8, code_main7, code_main6, code_main5,
          code_main4, code_main3, code_main2, code_main1, code_main0} = code_main_logic + {9'd0, code_step};

endmodule
