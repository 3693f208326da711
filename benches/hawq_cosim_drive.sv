// -----------------------------------------------------------------------------
// hawq_cosim_drive.sv: loop-rate clocks and detector bits for hawq_cosim
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

// hawq_cosim stays a root module, so that its activity file names the logic
// hawq_cosim/u_logic as the loop's cosimulation does, and this module forces
// its input ports.
module hawq_cosim_drive;

  // Rates and length from plusargs, in ps
  int unsigned ckl_ps;
  int unsigned ref_ps;
  int unsigned word_ps;
  int unsigned reset_ps;
  int unsigned stop_ns;
  int unsigned seed;

  logic ckl;
  logic ref_clk;
  logic ckword;
  logic rst_n;
  logic dec_rep;
  logic dec_main;

  logic [15:0] lfsr;

  initial begin
    ckl_ps   = 2004;
    ref_ps   = 2000;
    word_ps  = 1998;
    reset_ps = 500;
    stop_ns  = 100;
    seed     = 16'hace1;
    void'($value$plusargs("ckl_ps=%d", ckl_ps));
    void'($value$plusargs("ref_ps=%d", ref_ps));
    void'($value$plusargs("word_ps=%d", word_ps));
    void'($value$plusargs("reset_ps=%d", reset_ps));
    void'($value$plusargs("stop_ns=%d", stop_ns));
    void'($value$plusargs("seed=%d", seed));

    ckl      = 1'b0;
    ref_clk  = 1'b0;
    ckword   = 1'b0;
    rst_n    = 1'b0;
    dec_rep  = 1'b0;
    dec_main = 1'b0;
    lfsr     = seed[15:0] | 16'h0001;

    force hawq_cosim.ckl      = ckl;
    force hawq_cosim.ref_clk  = ref_clk;
    force hawq_cosim.ckword   = ckword;
    force hawq_cosim.rst_n    = rst_n;
    force hawq_cosim.dec_rep  = dec_rep;
    force hawq_cosim.dec_main = dec_main;

    fork
      // Reset
      #(reset_ps) rst_n = 1'b1;

      // Clocks, each started at its own phase
      begin
        #(ckl_ps / 3);
        forever #(ckl_ps / 2) ckl = ~ckl;
      end
      begin
        #(ref_ps / 2);
        forever #(ref_ps / 2) ref_clk = ~ref_clk;
      end
      begin
        #(word_ps / 5);
        forever #(word_ps / 2) ckword = ~ckword;
      end

      // Detector bits, new after each reference edge as the detectors give them
      forever begin
        @(posedge ref_clk);
        #30;
        lfsr     = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        dec_rep  = lfsr[0];
        dec_main = lfsr[5];
      end

      // End of the run
      #(stop_ns * 1000) $finish;
    join
  end

endmodule
