`timescale 1ns / 1ps

module sequencer #(
  parameter int ROWS = 64,
  parameter int AZ_CYCLES = 6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wake,
  output logic [63:0] sel,
  output logic        rst,
  output logic        vrd,
  output logic        clamp,
  output logic        az,
  output logic        cin,
  output logic        trk,
  output logic        clkc,
  output logic        pd,
  output logic        hold,
  output logic        busy,
  output logic        valid,
  output logic        load
);

  localparam logic [10:0] SETTLE_LAST = 11'd256;
  localparam logic [10:0] LEAD_LAST = 11'd7;
  localparam logic [10:0] ROWS_LAST = 11'(ROWS * 16 - 1);
  localparam logic [10:0] HOLD_STEP = 11'd256;
  localparam logic [3:0]  OPEN = 4'(AZ_CYCLES);

  typedef enum logic [2:0] {SETTLE, LEAD, ROWS_PHASE, TAIL, SLEEP} phase_t;

  phase_t      phase, phase_next;
  logic [10:0] step, step_next;
  logic        pending, pending_next;
  logic        silent, silent_next;
  logic        compare, armed, late;

  logic [5:0]  row_next;
  logic [3:0]  cycle, cycle_next;
  logic [63:0] sel_row, sel_next;
  logic        az_q, cin_q, clamp_q;
  logic        az_next, cin_next, trk_next, clamp_next;
  logic        pd_next, hold_next, busy_next, compare_next;
  logic        rst_q, vrd_q, flush_q;

  // phase and step
  always_comb begin
    phase_next   = phase;
    step_next    = step + 11'd1;
    pending_next = pending;
    silent_next  = silent;

    case (phase)
      SETTLE: begin
        pending_next = pending | wake;
        if (step == SETTLE_LAST) begin
          phase_next  = LEAD;
          step_next   = 11'd0;
          silent_next = 1'b1;
        end
      end
      LEAD: begin
        if (silent)
          pending_next = pending | wake;
        if (step == LEAD_LAST) begin
          phase_next = ROWS_PHASE;
          step_next  = 11'd0;
        end
      end
      ROWS_PHASE: begin
        if (silent)
          pending_next = pending | wake;
        if (step == ROWS_LAST) begin
          phase_next  = TAIL;
          step_next   = 11'd0;
          silent_next = 1'b0;
          if (silent && pending_next) begin
            phase_next   = LEAD;
            pending_next = 1'b0;
          end
        end
      end
      TAIL:
        if (step == 11'd2) begin
          phase_next = SLEEP;
          step_next  = 11'd0;
        end
      SLEEP: begin
        step_next = 11'd0;
        if (wake)
          phase_next = LEAD;
      end
      default: begin
        phase_next = SLEEP;
        step_next  = 11'd0;
      end
    endcase
  end

  assign row_next   = 6'(step_next >> 4);
  assign cycle_next = step_next[3:0];
  assign cycle      = step[3:0];

  // levels for the cycle that starts at this edge
  always_comb begin
    sel_next     = 64'd0;
    az_next      = 1'b1;
    cin_next     = 1'b1;
    clamp_next   = 1'b0;
    trk_next     = 1'b1;
    pd_next      = 1'b0;
    hold_next    = hold;
    busy_next    = 1'b1;
    compare_next = 1'b0;

    case (phase_next)
      SETTLE:
        cin_next = 1'b0;
      LEAD:
        clamp_next = step_next == LEAD_LAST;
      ROWS_PHASE: begin
        sel_next     = 64'd1 << row_next;
        az_next      = cycle_next < OPEN;
        cin_next     = cycle_next < OPEN || cycle_next > OPEN + 4'd3;
        trk_next     = cycle_next != 4'd15;
        compare_next = cycle_next == 4'd15;
        if (step_next == HOLD_STEP)
          hold_next = 1'b1;
      end
      TAIL:
        if (step_next != 11'd0) begin
          hold_next = 1'b0;
          if (step_next == 11'd2) begin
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
      step    <= 11'd0;
      pending <= 1'b0;
      silent  <= 1'b0;
      sel_row <= 64'd0;
      az_q    <= 1'b1;
      cin_q   <= 1'b0;
      clamp_q <= 1'b0;
      trk     <= 1'b1;
      pd      <= 1'b0;
      hold    <= 1'b1;
      busy    <= 1'b1;
      load    <= 1'b0;
      valid   <= 1'b0;
      compare <= 1'b0;
    end else begin
      phase   <= phase_next;
      step    <= step_next;
      pending <= pending_next;
      silent  <= silent_next;
      sel_row <= sel_next;
      az_q    <= az_next;
      cin_q   <= cin_next;
      clamp_q <= clamp_next;
      trk     <= trk_next;
      pd      <= pd_next;
      hold    <= hold_next;
      busy    <= busy_next;
      load    <= compare && !silent;
      valid   <= load;
      compare <= compare_next;
    end

  // half-cycle phases
  // The pixel reset runs half a cycle behind the cds phases, so the clamp closes half a cycle
  // after CIN has opened and RST falls half a cycle before CIN closes again.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      armed   <= 1'b0;
      rst_q   <= 1'b0;
      vrd_q   <= 1'b1;
      flush_q <= 1'b0;
    end else begin
      armed   <= compare;
      flush_q <= phase == ROWS_PHASE && cycle == OPEN;
      rst_q   <= phase == ROWS_PHASE && cycle >= OPEN && cycle <= OPEN + 4'd2;
      vrd_q   <= !(phase == ROWS_PHASE && cycle == OPEN);
    end

  // comparator decision and row change
  // From the middle of c15 the comparators hold OUT on their own capacitors, so the row is
  // dropped there and the column and the Cs plate are clamped in auto-zero until the next row.
  assign late  = armed & compare;
  assign clkc  = late;
  assign sel   = late ? 64'd0 : sel_row;
  assign az    = az_q | late;
  assign cin   = cin_q;
  assign clamp = clamp_q | flush_q | late;
  assign rst   = rst_q;
  assign vrd   = vrd_q;

endmodule
