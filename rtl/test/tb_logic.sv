`timescale 1ns / 1ps

module tb_logic;

  localparam real HALF_PERIOD = 7.8125;
  localparam int BURSTS = 13;
  localparam int SHOWN = 30;
  localparam logic [63:0] NO_ROW = 64'd0;

  logic        free_clk = 1'b0;
  logic        enable;
  logic        clk;
  logic        rst_n;
  logic        wake = 1'b0;
  logic [7:1]  q;
  logic [77:0] dout;

  logic [63:0] sel;
  logic        rst, vrd, clamp, az, cin, trk, clkc, pd, hold, busy, valid;
  logic [2:0]  bin;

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

  // the chip drops wake once it sees busy rise
  always @(posedge busy)
    if (wake)
      #3 wake = 1'b0;

  // stimulus
  real        threshold [1:7];
  int         burst_count = 0;
  string      burst_name [BURSTS];
  real        charge [BURSTS * 64];
  logic [7:1] inverted [BURSTS * 64];
  logic [2:0] expected [BURSTS * 64];
  string      row_case [BURSTS * 64];
  logic [2:0] expected_code [128];

  task automatic read_stimulus(input string path, output string error);
    int    file, number, row, value, rows_read, codes_read;
    string word, name;
    real   level;
    logic [6:0] bits;

    error = "";
    rows_read = 0;
    codes_read = 0;
    file = $fopen(path, "r");
    if (file == 0) begin
      error = {"cannot open ", path};
      return;
    end

    forever begin
      if ($fscanf(file, "%s", word) != 1) begin
        error = "no end record";
        break;
      end
      if (word == "end")
        break;

      if (word == "thresholds") begin
        for (int k = 1; k <= 7; k++)
          if ($fscanf(file, "%f", level) == 1)
            threshold[k] = level;
          else
            error = "unreadable thresholds";
      end else if (word == "bursts") begin
        if ($fscanf(file, "%d", burst_count) != 1 || burst_count != BURSTS)
          error = $sformatf("%0d bursts, the bench runs %0d", burst_count, BURSTS);
      end else if (word == "burst") begin
        if ($fscanf(file, "%d %s", number, name) != 2 || number < 0 || number >= burst_count)
          error = "unreadable burst record";
        else
          burst_name[number] = name;
      end else if (word == "row") begin
        if ($fscanf(file, "%d %d %f %b %d %s", number, row, level, bits, value, name) != 6
            || number * 64 + row != rows_read || row > 63 || value > 7)
          error = $sformatf("row record %0d unreadable or out of order", rows_read);
        else begin
          charge[rows_read] = level;
          inverted[rows_read] = bits;
          expected[rows_read] = 3'(value);
          row_case[rows_read] = name;
          rows_read++;
        end
      end else if (word == "code") begin
        if ($fscanf(file, "%b %d", bits, value) != 2 || bits != 7'(codes_read) || value > 7)
          error = $sformatf("code record %0d unreadable or out of order", codes_read);
        else begin
          expected_code[codes_read] = 3'(value);
          codes_read++;
        end
      end else
        error = {"unknown record ", word};
      if (error != "")
        break;
    end
    $fclose(file);

    if (error == "" && rows_read != BURSTS * 64)
      error = $sformatf("%0d rows, expected %0d", rows_read, BURSTS * 64);
    if (error == "" && codes_read != 128)
      error = $sformatf("%0d codes, expected 128", codes_read);
  endtask

  // comparators: each tracks OUT until trk falls and latches on clkc
  // The latches are not reset by rst_n, so q is unknown until the first decision.
  int model_burst = -1;
  int tracked = -1;

  function automatic int selected_row(input logic [63:0] lines);
    selected_row = -1;
    for (int row = 0; row < 64; row++)
      if (lines[row] === 1'b1)
        selected_row = (selected_row == -1) ? row : -2;
      else if (lines[row] !== 1'b0)
        return -2;
  endfunction

  always @(posedge sel[0])
    model_burst++;

  always @(negedge trk) begin
    tracked = -1;
    if (selected_row(sel) >= 0 && model_burst >= 0 && model_burst < BURSTS)
      tracked = model_burst * 64 + selected_row(sel);
  end

  always @(posedge clkc)
    if (tracked < 0)
      q <= #1 7'bx;
    else
      for (int k = 1; k <= 7; k++)
        q[k] <= #1 (charge[tracked] > threshold[k]) ^ inverted[tracked][k];

  // checks
  int checks = 0;
  int failures = 0;
  int unknowns = 0;
  int shown = 0;

  task automatic report(input string what);
    if (shown < SHOWN)
      $display("FAIL at %.3f ns: %s", $realtime, what);
    else if (shown == SHOWN)
      $display("further failures are not printed");
    shown++;
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      report(what);
    end
  endtask

  task automatic check_levels(input string where, input logic [63:0] e_sel,
                              input bit e_rst, e_vrd, e_az, e_cin, e_trk, e_pd, e_hold, e_busy, e_valid,
                              input bit e_clamp = 1'b0, input bit e_clkc = 1'b0);
    logic [73:0] wanted;
    wanted = {e_valid, e_busy, e_hold, e_pd, e_clkc, e_trk, e_cin, e_az, e_vrd, e_rst, e_sel};
    check(dout[73:0] === wanted && clamp === e_clamp,
          $sformatf("%s: valid busy hold pd clkc trk cin az vrd rst = %b, expected %b; clamp %b, expected %b; sel = %h, expected %h",
                    where, dout[73:64], wanted[73:64], clamp, e_clamp, sel, e_sel));
  endtask

  task automatic check_reset_levels(input string where);
    check_levels(where, NO_ROW, 0, 1, 1, 0, 1, 0, 1, 1, 0);
    check(clkc === 1'b0 && bin === 3'd0, $sformatf("%s: clkc %b bin %b, expected 0 and 000", where, clkc, bin));
  endtask

  // reset test: every output bit that is unknown, each half cycle from rst_n falling to the first wake
  bit counting = 1'b0;

  task automatic count_unknowns;
    int bits;
    bits = 0;
    for (int i = 0; i < 78; i++)
      if (dout[i] !== 1'b0 && dout[i] !== 1'b1)
        bits++;
    if (bits != 0) begin
      unknowns += bits;
      report($sformatf("%0d outputs unknown: dout = %b", bits, dout));
    end
  endtask

  always @(free_clk)
    if (counting) begin
      #1;
      if (counting)
        count_unknowns();
    end

  always @(posedge wake)
    counting = 1'b0;

  // chip clock: full pulses only, and no edge while the column sleeps
  int      edges = 0;
  realtime rise_at = -1.0;
  realtime fall_at = -1.0;
  realtime gap = 0.0;

  always @(posedge clk) begin
    if (fall_at >= 0.0)
      check($realtime - fall_at > HALF_PERIOD - 0.01,
            $sformatf("chip clock low for %.3f ns only", $realtime - fall_at));
    if (rise_at >= 0.0)
      gap = $realtime - rise_at;
    rise_at = $realtime;
    edges++;
  end

  always @(negedge clk) begin
    if (rise_at >= 0.0)
      check($realtime - rise_at > HALF_PERIOD - 0.01 && $realtime - rise_at < HALF_PERIOD + 0.01,
            $sformatf("chip clock high for %.3f ns", $realtime - rise_at));
    fall_at = $realtime;
  end

  task automatic finish;
    $display("summary: checks %0d failures %0d unknown_outputs %0d", checks, failures, unknowns);
    $display("logic bench finished");
    $finish_and_return(failures != 0 || unknowns != 0);
  endtask

  // A clock that stops while the bench waits for an edge ends the run as a failure, so that a
  // sequencer that never raises busy gives a count rather than a time-out.
  bit waiting = 1'b0;

  task automatic next_edge;
    waiting = 1'b1;
    @(posedge clk);
    waiting = 1'b0;
    #1;
  endtask

  task automatic next_falling_edge;
    waiting = 1'b1;
    @(negedge clk);
    waiting = 1'b0;
    #1;
  endtask

  always begin
    int seen;
    wait (waiting);
    seen = edges;
    #(20 * HALF_PERIOD);
    if (waiting && edges == seen) begin
      check(1'b0, "no chip clock edge for ten cycles");
      finish();
    end
  end

  task automatic sleep(input string where, input realtime span);
    int seen;
    seen = edges;
    #(span);
    check(edges == seen && clk === 1'b0, $sformatf("%s: %0d clock edges while asleep", where, edges - seen));
  endtask

  task automatic raise_wake(input bit in_high_half);
    if (in_high_half)
      @(posedge free_clk);
    else
      @(negedge free_clk);
    #3 wake = 1'b1;
  endtask

  // a request from the chip while the clock runs freely, held for two and a half cycles
  task automatic pulse_wake;
    fork
      begin
        wake = 1'b1;
        #(5 * HALF_PERIOD) wake = 1'b0;
      end
    join_none
  endtask

  task automatic release_reset;
    @(negedge free_clk);
    #3 rst_n = 1'b1;
  endtask

  task automatic check_held(input string where, input logic [2:0] code);
    check(bin === code, $sformatf("%s: bin %b before valid, expected %b held", where, bin, code));
  endtask

  task automatic check_code(input int burst, input int row, input bit silent, input logic [2:0] previous);
    int index;
    index = burst * 64 + row;
    if (silent)
      check(bin === previous, $sformatf("%s row %0d: bin %b, was %b before the silent burst", burst_name[burst], row, bin, previous));
    else
      check(bin === expected[index], $sformatf("%s row %0d (%s, %.1f e-): bin %b for q %b, expected %0d",
                                               burst_name[burst], row, row_case[index], charge[index], bin, q, expected[index]));
  endtask

  // settle time of the power-on
  task automatic check_settle(input int wake_at);
    for (int n = 1; n <= 256; n++) begin
      next_edge();
      if (n == wake_at)
        pulse_wake();
      check_levels($sformatf("settle edge %0d", n), NO_ROW, 0, 1, 1, 0, 1, 0, 1, 1, 0);
    end
  endtask

  // lead-in and rows of a burst; a silent burst is the power-on reset of the pixels
  // row cycle table: az c0 to c5, cin open c6 to c9, flush from the middle of c6, soft reset from
  // the middle of c7 to the middle of c9, decision and row change in the middle of c15, code of the
  // row before at c1
  task automatic check_rows(input int burst, input bit held, input bit silent, input int wake_at = -1,
                            input bit held_wake = 1'b0, input bit follows = 1'b0, input int stop_at = -1);
    string      where;
    logic [2:0] previous, last_code;
    where = burst_name[burst];
    previous = bin;
    last_code = bin;

    for (int n = 0; n < 8; n++) begin
      next_edge();
      if (n == 0 && follows)
        check(gap > 2 * HALF_PERIOD - 0.01 && gap < 2 * HALF_PERIOD + 0.01,
              $sformatf("%s: release edge %.3f ns after the last edge, expected one period", where, gap));
      check_levels($sformatf("%s lead-in %0d", where, n), NO_ROW, 0, 1, 1, 1, 1, 0, held, 1, 0, n == 7);
    end

    for (int row = 0; row < 64; row++)
      for (int c = 0; c < 16; c++) begin
        next_edge();
        if (row == 0 && c == 0)
          check(model_burst == burst, $sformatf("%s: comparator model on burst %0d, expected %0d", where, model_burst, burst));
        if (row * 16 + c == wake_at) begin
          if (held_wake)
            wake = 1'b1;
          else
            pulse_wake();
        end
        check_levels($sformatf("%s row %0d c%0d", where, row, c), 64'd1 << row,
                     c >= 7 && c <= 9, c != 7, c <= 5, c < 6 || c > 9, c != 15, 0,
                     held || row >= 16, 1, c == 1 && row > 0 && !silent, c == 7);
        if (c == 0 && row > 0)
          check_held($sformatf("%s row %0d c0", where, row), last_code);
        if (c == 1 && row > 0) begin
          check_code(burst, row - 1, silent, previous);
          if (!silent)
            last_code = expected[burst * 64 + row - 1];
        end
        if (row * 16 + c == stop_at)
          return;

        next_falling_edge();
        check_levels($sformatf("%s row %0d c%0d late", where, row, c), c == 15 ? NO_ROW : 64'd1 << row,
                     c >= 6 && c <= 8, c != 6, c <= 5 || c == 15, c < 6 || c > 9, c != 15, 0,
                     held || row >= 16, 1, c == 1 && row > 0 && !silent, c == 6 || c == 15, c == 15);
      end
  endtask

  // the edge of the last decision and the three after it; the clock stops unless wake is still high
  task automatic check_end(input int burst, input bit silent, input logic [2:0] previous, input bit stops = 1'b1);
    string where;
    where = burst_name[burst];
    next_edge();
    check_levels({where, " end edge 0"}, NO_ROW, 0, 1, 1, 1, 1, 0, 1, 1, 0);
    check_held({where, " end edge 0"}, silent ? previous : expected[burst * 64 + 62]);
    next_edge();
    check_levels({where, " end edge 1"}, NO_ROW, 0, 1, 1, 1, 1, 0, 0, 1, !silent);
    check_code(burst, 63, silent, previous);
    next_edge();
    check_levels({where, " end edge 2"}, NO_ROW, 0, 1, 0, 0, 0, 1, 0, 1, 0);
    next_edge();
    check_levels({where, " end edge 3"}, NO_ROW, 0, 1, 0, 0, 0, 1, 0, 0, 0);
    if (stops)
      sleep(where, 1000);
  endtask

  task automatic check_burst(input int burst, input bit held = 1'b0, input bit stops = 1'b1, input bit follows = 1'b0);
    check_rows(burst, held, 0, .follows(follows));
    check_end(burst, 0, 3'd0, stops);
  endtask

  // power-on: settle, then a silent burst, then the end sequence or the burst of a kept wake
  task automatic check_power_on(input int burst, input int settle_wake = -1, input int rows_wake = -1);
    logic [2:0] previous;
    check_settle(settle_wake);
    previous = bin;
    check_rows(burst, 1, 1, rows_wake);
    if (settle_wake < 0 && rows_wake < 0)
      check_end(burst, 1, previous);
  endtask

  // encoder on its own, every decision word
  logic       encoder_clk = 1'b0;
  logic       encoder_rst_n;
  logic       encoder_load = 1'b0;
  logic [7:1] encoder_q;
  logic [2:0] encoder_bin;

  encoder encoder_only (
    .clk   (encoder_clk),
    .rst_n (encoder_rst_n),
    .load  (encoder_load),
    .q     (encoder_q),
    .bin   (encoder_bin)
  );

  task automatic encode(input logic [7:1] word, input bit load);
    encoder_q = word;
    encoder_load = load;
    #1 encoder_clk = 1'b1;
    #1 encoder_clk = 1'b0;
    encoder_load = 1'b0;
  endtask

  // Each word is taken on one edge and encoded on the next, while q already carries its complement,
  // so a code formed from q as it stands shows.
  task automatic check_encoder;
    encoder_rst_n = 1'b0;
    #1 encoder_rst_n = 1'b1;
    for (int code = 0; code < 128; code++) begin
      encode(7'(code), 1'b0);
      encode(~7'(code), 1'b1);
      check(encoder_bin === expected_code[code],
            $sformatf("encoder: q %b gave %b, expected %0d", 7'(code), encoder_bin, expected_code[code]));
    end

    encode(7'b0000011, 1'b0);
    encode(7'b1111111, 1'b1);
    encode(7'b1111111, 1'b0);
    encode(7'b1111111, 1'b0);
    check(encoder_bin === 3'd2, $sformatf("encoder: bin %b changed without load", encoder_bin));
  endtask

  initial begin
    string path, error;

    if (!$value$plusargs("stimulus=%s", path)) begin
      $display("stimulus: no +stimulus=PATH");
      $finish_and_return(2);
    end
    read_stimulus(path, error);
    if (error != "") begin
      $display("stimulus: %s", error);
      $finish_and_return(2);
    end

    // reset from power-up, held for ten cycles
    #2 rst_n = 1'b0;
    counting = 1'b1;
    #1 count_unknowns();
    for (int n = 0; n < 10; n++) begin
      next_edge();
      check_reset_levels($sformatf("reset edge %0d", n));
    end

    // power-on without wake, and sleep
    release_reset();
    check_power_on(0);
    sleep("after power-on", 2000);

    // bursts from sleep, woken in either half of the free clock
    raise_wake(1);
    check_burst(1);
    sleep("after staircase", 700);
    raise_wake(0);
    check_burst(2);
    sleep("after bubbles", 900);

    // a short request during a burst is not looked at
    raise_wake(1);
    check_rows(3, 0, 0, 30 * 16 + 3);
    check_end(3, 0, 3'd0);

    // a request raised during a burst and held until busy rises starts the next burst at once
    raise_wake(0);
    check_rows(4, 0, 0, 40 * 16 + 9, 1);
    check_end(4, 0, 3'd0, 0);
    check_burst(5, .follows(1));
    sleep("after held wake", 1500);

    // reset in the middle of row 20, then a power-on and a burst
    raise_wake(1);
    check_rows(6, 0, 0, .stop_at(20 * 16 + 5));
    #4 rst_n = 1'b0;
    #1 check_reset_levels("reset mid-burst");
    for (int n = 0; n < 4; n++) begin
      next_edge();
      check_reset_levels($sformatf("reset mid-burst edge %0d", n));
    end
    release_reset();
    check_power_on(7);
    sleep("after reset mid-burst", 1200);
    raise_wake(0);
    check_burst(8);

    // reset from sleep, with a wake during the settle time
    #50 rst_n = 1'b0;
    #30 check_reset_levels("reset from sleep");
    release_reset();
    check_power_on(9, 100);
    check_burst(10, 1);

    // reset from sleep, with a wake during the silent burst
    #50 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    check_power_on(11, -1, 300);
    check_burst(12, 1);
    check_encoder();
    finish();
  end

  initial begin
    #1ms;
    $display("timeout at %.3f ns", $realtime);
    $finish_and_return(3);
  end

endmodule
