`timescale 1ns / 1ps

module tb_logic;

  localparam real HALF_PERIOD = 7.8125;
  localparam logic [6:0] JUNK = 7'b1010101;

  logic        free_clk = 1'b0;
  logic        enable;
  logic        clk;
  logic        rst_n;
  logic        wake = 1'b0;
  logic [7:1]  q = 7'd0;
  logic [77:0] dout;

  logic [63:0] sel;
  logic        rst, vrd, clamp, az, cin, trk, clkc, pd, hold, busy, valid;
  logic [2:0]  bin;

  int passed = 0;
  int failed = 0;
  int edges = 0;
  logic [6:0] codes [64];

  assign {clamp, bin, valid, busy, hold, pd, clkc, trk, cin, az, vrd, rst, sel} = dout;

  lynrow_logic dut (
    .din  ({q, wake, rst_n, clk}),
    .dout (dout)
  );

  // free clock and chip clock gate
  always #(HALF_PERIOD) free_clk = !free_clk;

  always @(free_clk or wake or busy)
    if (!free_clk)
      enable = wake | busy;

  assign clk = free_clk & enable;

  always @(posedge clk)
    edges++;

  // checks
  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      if (failed <= 20)
        $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_levels(input string where, input logic [63:0] e_sel,
                              input bit e_rst, e_vrd, e_az, e_cin, e_trk, e_pd, e_hold, e_busy, e_valid,
                              input bit e_clamp = 1'b0, input bit e_clkc = 1'b0);
    logic [73:0] expected;
    expected = {e_valid, e_busy, e_hold, e_pd, e_clkc, e_trk, e_cin, e_az, e_vrd, e_rst, e_sel};
    check(dout[73:0] === expected && clamp === e_clamp,
          $sformatf("%s: valid busy hold pd clkc trk cin az vrd rst = %b, expected %b; clamp %b, expected %b; sel = %h, expected %h",
                    where, dout[73:64], expected[73:64], clamp, e_clamp, sel, e_sel));
  endtask

  function automatic logic [2:0] reference_code(input logic [7:1] levels);
    logic [8:0] ladder;
    int votes;
    reference_code = 3'd0;
    ladder = {1'b0, levels, 1'b1};
    for (int k = 1; k <= 7; k++) begin
      votes = ladder[k-1] + ladder[k] + ladder[k+1];
      if (votes >= 2)
        reference_code = 3'(k);
    end
  endfunction

  task automatic next_edge;
    @(posedge clk);
    #1;
  endtask

  task automatic expect_stopped(input string where);
    int seen;
    seen = edges;
    #1000;
    check(edges == seen && !clk, $sformatf("%s: clock still running", where));
  endtask

  // power-on settle, up to the lead-in of the burst that resets the pixels
  task automatic check_settle(input int wake_at);
    for (int n = 1; n <= 256; n++) begin
      next_edge();
      if (n == wake_at)
        pulse_wake();
      check_levels($sformatf("settle edge %0d", n), 64'd0, 0, 1, 1, 0, 1, 0, 1, 1, 0);
    end
  endtask

  task automatic pulse_wake;
    fork
      begin
        wake = 1'b1;
        #20 wake = 1'b0;
      end
    join_none
  endtask

  task automatic check_end(input string where, input bit e_valid);
    next_edge();
    check_levels({where, " end edge 0"}, 64'd0, 0, 1, 1, 1, 1, 0, 1, 1, e_valid);
    next_edge();
    check_levels({where, " end edge 1"}, 64'd0, 0, 1, 1, 1, 1, 0, 0, 1, 0);
    next_edge();
    check_levels({where, " end edge 2"}, 64'd0, 0, 1, 0, 0, 0, 1, 0, 1, 0);
    next_edge();
    check_levels({where, " end edge 3"}, 64'd0, 0, 1, 0, 0, 0, 1, 0, 0, 0);
    expect_stopped(where);
  endtask

  // burst from the release edge to its last row; a silent burst is the power-on reset of the pixels
  // row cycle table: az c0 to c5, cin open c6 to c9, flush from the middle of c6, soft reset from
  // the middle of c7 to the middle of c9, decision and row change in the middle of c15
  task automatic check_rows(input string where, input bit held, input bit silent, input int wake_at = 0);
    logic [2:0] bin_before;
    for (int n = 0; n < 8; n++) begin
      next_edge();
      check_levels($sformatf("%s lead-in %0d", where, n), 64'd0, 0, 1, 1, 1, 1, 0, held, 1, 0, n == 7);
    end

    for (int row = 0; row < 64; row++)
      for (int c = 0; c < 16; c++) begin
        next_edge();
        if (wake_at != 0 && row * 16 + c == wake_at)
          pulse_wake();
        check_levels($sformatf("%s row %0d c%0d", where, row, c), 64'd1 << row,
                     c >= 7 && c <= 9, c != 7, c <= 5, c < 6 || c > 9, c != 15, 0,
                     held || row >= 16, 1, c == 0 && row > 0 && !silent, c == 7);
        if (c == 0 && row > 0 && !silent)
          check(bin === reference_code(codes[row-1]),
                $sformatf("%s row %0d: bin %0d for q %b", where, row - 1, bin, codes[row-1]));
        if (c == 0 && row > 0 && silent)
          check(bin === bin_before, $sformatf("%s row %0d: bin changed in a silent burst", where, row - 1));
        if (c == 0) begin
          bin_before = bin;
          #1 q = JUNK;
        end

        @(negedge clk);
        #1;
        check_levels($sformatf("%s row %0d c%0d late", where, row, c), c == 15 ? 64'd0 : 64'd1 << row,
                     c >= 6 && c <= 8, c != 6, c <= 5 || c == 15, c < 6 || c > 9, c != 15, 0,
                     held || row >= 16, 1, c == 0 && row > 0 && !silent, c == 6 || c == 15, c == 15);
        if (c == 15)
          q = codes[row];
      end
  endtask

  task automatic check_burst(input string where, input bit held);
    check_rows(where, held, 0);
    check_end(where, 1);
    check(bin === reference_code(codes[63]), $sformatf("%s row 63: bin %0d for q %b", where, bin, codes[63]));
  endtask

  // power-on: settle, then a silent burst, then the end sequence or a kept wake's burst
  task automatic check_power_on(input int wake_at, input int wake_row_at);
    check_settle(wake_at);
    check_rows("power-on", 1, 1, wake_row_at);
    if (wake_at == 0 && wake_row_at == 0)
      check_end("power-on", 0);
  endtask

  // the chip drops wake once it sees busy rise
  always @(posedge busy)
    if (wake)
      #3 wake = 1'b0;

  // encoder cases
  logic       encoder_clk = 1'b0;
  logic       encoder_rst_n;
  logic       encoder_capture = 1'b0;
  logic [7:1] encoder_q;
  logic [2:0] encoder_bin;

  encoder encoder_only (
    .clk     (encoder_clk),
    .rst_n   (encoder_rst_n),
    .capture (encoder_capture),
    .q       (encoder_q),
    .bin     (encoder_bin)
  );

  task automatic encode_case(input logic [7:1] levels, input logic [2:0] expected, input string what);
    encoder_q = levels;
    encoder_capture = 1'b1;
    #1 encoder_clk = 1'b1;
    #1 encoder_clk = 1'b0;
    encoder_capture = 1'b0;
    check(encoder_bin === expected, $sformatf("encoder %s: q %b gave %0d, expected %0d", what, levels, encoder_bin, expected));
  endtask

  task automatic check_encoder;
    encoder_rst_n = 1'b0;
    #1 encoder_rst_n = 1'b1;

    // clean thermometer codes
    for (int k = 0; k <= 7; k++)
      encode_case(7'((1 << k) - 1), 3'(k), "clean");

    // single bubbles
    encode_case(7'b0001011, 3'd3, "bubble");
    encode_case(7'b0010111, 3'd4, "bubble");
    encode_case(7'b1011111, 3'd6, "bubble");
    encode_case(7'b1111101, 3'd7, "bubble");
    encode_case(7'b0000110, 3'd3, "bubble");
    encode_case(7'b0000010, 3'd1, "bubble");

    // lone high bit above zeros
    encode_case(7'b1000000, 3'd0, "lone bit");
    encode_case(7'b0001000, 3'd0, "lone bit");
    encode_case(7'b0100011, 3'd2, "lone bit");

    // capture holds the code
    encoder_q = 7'b1111111;
    #1 encoder_clk = 1'b1;
    #1 encoder_clk = 1'b0;
    check(encoder_bin === 3'd2, "encoder: bin changed without capture");

    for (int code = 0; code < 128; code++)
      encode_case(7'(code), reference_code(7'(code)), "sweep");
  endtask

  initial begin
    for (int row = 0; row < 64; row++)
      codes[row] = (row < 8) ? 7'((1 << row) - 1) : 7'($urandom);
    codes[8]  = 7'b0001011;
    codes[9]  = 7'b1000000;
    codes[10] = 7'b1011111;

    // reset
    rst_n = 1'b0;
    #20;
    check_levels("reset", 64'd0, 0, 1, 1, 0, 1, 0, 1, 1, 0);
    check(clkc === 1'b0 && bin === 3'd0, "reset: clkc and bin");
    check_encoder();

    // power-on without wake
    @(negedge free_clk);
    #3 rst_n = 1'b1;
    check_power_on(0, 0);

    // wake from sleep
    #137 wake = 1'b1;
    check_burst("first burst", 0);

    // a second burst repeats
    #1000 wake = 1'b1;
    check_burst("second burst", 0);

    // wake during the settle time
    #50 rst_n = 1'b0;
    #30;
    check_levels("second reset", 64'd0, 0, 1, 1, 0, 1, 0, 1, 1, 0);
    @(negedge free_clk);
    #3 rst_n = 1'b1;
    check_power_on(100, 0);
    check_burst("burst after settle wake", 1);

    // wake during the silent burst
    #50 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    check_power_on(0, 300);
    check_burst("burst after power-on row wake", 1);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

  initial begin
    #5ms;
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
