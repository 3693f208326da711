// -----------------------------------------------------------------------------
// replay_counter.sv: small logic and its bench for the replay tests
// -----------------------------------------------------------------------------

module replay_counter (
  input  logic       ckl,
  input  logic       rst_n,
  input  logic       en,
  input  logic [1:0] step,
  output logic [3:0] count,
  output logic       parity
);

  logic [3:0] count_q;
  logic       parity_q;

  always_ff @(posedge ckl or negedge rst_n) begin
    if (!rst_n) begin
      count_q  <= 4'd9;
      parity_q <= 1'b0;
    end else if (en) begin
      count_q  <= count_q + {2'b00, step};
      parity_q <= parity_q ^ step[0];
    end
  end

  assign count  = count_q;
  assign parity = parity_q;

endmodule

`timescale 1ps/1ps

// The file opens at +start_ps=, mid-run unless it is 0, as the loop's does.
module replay_counter_bench;

  logic       ckl;
  logic       rst_n;
  logic       en;
  logic [1:0] step;
  int         start_ps;

  replay_counter u_logic (
    .ckl    (ckl),
    .rst_n  (rst_n),
    .en     (en),
    .step   (step),
    .count  (),
    .parity ()
  );

  initial begin
    if (!$value$plusargs("start_ps=%d", start_ps)) start_ps = 0;
    ckl   = 1'b0;
    rst_n = 1'b0;
    en    = 1'b0;
    step  = 2'd1;
    fork
      begin
        #(start_ps);
        $dumpfile("counter.vcd");
        $dumpvars(0, u_logic);
      end
      #300 rst_n = 1'b1;
      forever #500 ckl = ~ckl;
      forever begin
        @(posedge ckl);
        #100;
        en   = ~en | step[1];
        step = step + 2'd3;
      end
      #20000 $finish;
    join
  end

endmodule
