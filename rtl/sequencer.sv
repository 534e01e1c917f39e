`timescale 1ns / 1ps

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wake,
  output logic [63:0] sel,
  output logic        rst,
  output logic        vrd,
  output logic        az,
  output logic        cin,
  output logic        trk,
  output logic        clkc,
  output logic        pd,
  output logic        hold,
  output logic        busy,
  output logic        valid,
  output logic        capture
);

  typedef enum logic [2:0] {SETTLE, FLUSH, LEAD, ROWS, TAIL, SLEEP} phase_t;

  phase_t      phase, phase_next;
  logic [9:0]  step, step_next;
  logic        pending, pending_next;
  logic        compare, armed;

  logic [5:0]  row_next, slot_row_next;
  logic [3:0]  cycle_next;
  logic [1:0]  slot_next;
  logic [63:0] sel_next;
  logic        rst_next, vrd_next, az_next, cin_next, trk_next;
  logic        pd_next, hold_next, busy_next, compare_next;

  // phase and step
  always_comb begin
    phase_next   = phase;
    step_next    = step + 10'd1;
    pending_next = pending;

    case (phase)
      SETTLE: begin
        pending_next = pending | wake;
        if (step == 10'd256) begin
          phase_next = FLUSH;
          step_next  = 10'd0;
        end
      end
      FLUSH: begin
        pending_next = pending | wake;
        if (step == 10'd255) begin
          phase_next = TAIL;
          step_next  = 10'd0;
          if (pending_next) begin
            phase_next   = LEAD;
            pending_next = 1'b0;
          end
        end
      end
      LEAD:
        if (step == 10'd7) begin
          phase_next = ROWS;
          step_next  = 10'd0;
        end
      ROWS:
        if (step == 10'd1023)
          phase_next = TAIL;
      TAIL:
        if (step == 10'd2) begin
          phase_next = SLEEP;
          step_next  = 10'd0;
        end
      SLEEP: begin
        step_next = 10'd0;
        if (wake)
          phase_next = LEAD;
      end
      default: begin
        phase_next = SLEEP;
        step_next  = 10'd0;
      end
    endcase
  end

  assign row_next      = step_next[9:4];
  assign cycle_next    = step_next[3:0];
  assign slot_row_next = step_next[7:2];
  assign slot_next     = step_next[1:0];

  // output levels for the cycle that starts at this edge
  always_comb begin
    sel_next     = 64'd0;
    rst_next     = 1'b0;
    vrd_next     = 1'b1;
    az_next      = 1'b1;
    cin_next     = cin;
    trk_next     = 1'b1;
    pd_next      = 1'b0;
    hold_next    = hold;
    busy_next    = 1'b1;
    compare_next = 1'b0;

    case (phase_next)
      SETTLE:
        cin_next = 1'b0;
      FLUSH: begin
        sel_next = 64'd1 << slot_row_next;
        rst_next = slot_next != 2'd3;
        vrd_next = slot_next != 2'd0;
        cin_next = 1'b0;
      end
      LEAD:
        cin_next = 1'b1;
      ROWS: begin
        sel_next     = 64'd1 << row_next;
        az_next      = cycle_next <= 4'd5;
        rst_next     = cycle_next >= 4'd6 && cycle_next <= 4'd8;
        cin_next     = !rst_next;
        vrd_next     = cycle_next != 4'd6;
        trk_next     = cycle_next != 4'd15;
        compare_next = cycle_next == 4'd15;
        if (step_next == 10'd256)
          hold_next = 1'b1;
      end
      TAIL:
        if (step_next != 10'd0) begin
          hold_next = 1'b0;
          if (step_next == 10'd2) begin
            pd_next  = 1'b1;
            trk_next = 1'b0;
            az_next  = 1'b0;
            cin_next = 1'b0;
          end
        end
      default: begin
        pd_next   = 1'b1;
        trk_next  = 1'b0;
        az_next   = 1'b0;
        cin_next  = 1'b0;
        hold_next = 1'b0;
        busy_next = 1'b0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase   <= SETTLE;
      step    <= 10'd0;
      pending <= 1'b0;
      sel     <= 64'd0;
      rst     <= 1'b0;
      vrd     <= 1'b1;
      az      <= 1'b1;
      cin     <= 1'b0;
      trk     <= 1'b1;
      pd      <= 1'b0;
      hold    <= 1'b1;
      busy    <= 1'b1;
      valid   <= 1'b0;
      compare <= 1'b0;
    end else begin
      phase   <= phase_next;
      step    <= step_next;
      pending <= pending_next;
      sel     <= sel_next;
      rst     <= rst_next;
      vrd     <= vrd_next;
      az      <= az_next;
      cin     <= cin_next;
      trk     <= trk_next;
      pd      <= pd_next;
      hold    <= hold_next;
      busy    <= busy_next;
      valid   <= compare;
      compare <= compare_next;
    end

  // comparator latch clock
  // armed is set on the falling edge in c15, and clkc drops with compare at the edge that ends c15,
  // so each of its edges comes from a single flop.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      armed <= 1'b0;
    else
      armed <= compare;

  assign clkc    = armed & compare;
  assign capture = compare;

endmodule
