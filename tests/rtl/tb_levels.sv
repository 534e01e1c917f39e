`timescale 1ns / 1ps

// prints every output of the logic on each half cycle, for tests/test_timing.py
module tb_levels;

  parameter int ROWS = 64;
  parameter int BURSTS = 1;

  localparam real HALF_PERIOD = 7.8125;

  logic        free_clk = 1'b0;
  logic        enable;
  logic        clk;
  logic        rst_n;
  logic        wake = 1'b0;
  logic [77:0] dout;

  logic [63:0] sel;
  logic        rst, vrd, clamp, az, cin, trk, clkc, pd, hold, busy, valid;
  logic [2:0]  bin;
  int          edges = 0;

  assign {clamp, bin, valid, busy, hold, pd, clkc, trk, cin, az, vrd, rst, sel} = dout;

  lynrow_logic #(
    .ROWS (ROWS)
  ) dut (
    .din  ({7'd0, wake, rst_n, clk}),
    .dout (dout)
  );

  // free clock and chip clock gate
  always #(HALF_PERIOD) free_clk = !free_clk;

  always @(free_clk or wake or busy)
    if (!free_clk)
      enable = wake | busy;

  assign clk = free_clk & enable;

  function automatic int selected_row(input logic [63:0] lines);
    selected_row = -1;
    for (int row = 0; row < 64; row++)
      if (lines[row])
        selected_row = (selected_row == -1) ? row : -2;
  endfunction

  task automatic print_levels(input int half);
    $display("L %0d %0d %0d %b %b %b %b %b %b %b %b %b %b %b", edges, half, selected_row(sel),
             rst, vrd, clamp, az, cin, trk, clkc, pd, hold, busy, valid);
  endtask

  // edges are counted from the release of rst_n, as in the cycle table
  always @(posedge clk)
    if (rst_n === 1'b1) begin
      edges++;
      #1 print_levels(0);
    end

  always @(negedge clk)
    if (edges > 0)
      #1 print_levels(1);

  // the chip drops wake once it sees busy rise
  always @(posedge busy)
    if (wake)
      #3 wake = 1'b0;

  initial begin
    rst_n = 1'b0;
    #20;
    @(negedge free_clk);
    #3 rst_n = 1'b1;
    @(negedge busy);
    for (int burst = 0; burst < BURSTS; burst++) begin
      #1000 wake = 1'b1;
      @(posedge busy);
      @(negedge busy);
    end
    #1000;
    $display("E %0d", edges);
    $finish;
  end

  initial begin
    #2ms;
    $display("timeout");
    $finish_and_return(1);
  end

endmodule
