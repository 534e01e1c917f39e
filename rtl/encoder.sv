`timescale 1ns / 1ps

module encoder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [7:1] q,
  output logic [2:0] bin
);

  logic [7:1] decision;
  logic [8:0] ladder;
  logic [7:1] corrected;
  logic [2:0] code;

  // decision register
  // q is taken on every edge with no gate in front of the register, because it arrives late in
  // the half cycle after clkc. The code is formed in the following cycle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      decision <= 7'd0;
    else
      decision <= q;

  // ends of the ladder: q0 = 1, q8 = 0
  assign ladder = {1'b0, decision, 1'b1};

  // bubble correction
  always_comb
    for (int k = 1; k <= 7; k++)
      corrected[k] = (ladder[k-1] & ladder[k]) | (ladder[k] & ladder[k+1]) | (ladder[k-1] & ladder[k+1]);

  // highest corrected level
  always_comb begin
    code = 3'd0;
    for (int k = 1; k <= 7; k++)
      if (corrected[k])
        code = 3'(k);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bin <= 3'd0;
    else if (load)
      bin <= code;

endmodule
