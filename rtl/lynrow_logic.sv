`timescale 1ns / 1ps

module lynrow_logic #(
  parameter int ROWS = 64
) (
  input  logic [9:0]  din,
  output logic [77:0] dout
);

  logic load;

  sequencer #(
    .ROWS (ROWS)
  ) sequencer (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .wake    (din[2]),
    .sel     (dout[63:0]),
    .rst     (dout[64]),
    .vrd     (dout[65]),
    .clamp   (dout[77]),
    .az      (dout[66]),
    .cin     (dout[67]),
    .trk     (dout[68]),
    .clkc    (dout[69]),
    .pd      (dout[70]),
    .hold    (dout[71]),
    .busy    (dout[72]),
    .valid   (dout[73]),
    .load    (load)
  );

  encoder encoder (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .load    (load),
    .q       (din[9:3]),
    .bin     (dout[76:74])
  );

endmodule

`ifdef LYNROW_COSIM

// Root of the d_cosim build. The ngspice Icarus shim keeps each port in one 32-bit word, so the
// outputs are split into ports of at most 32 bits, declared from the top bit down. The row lines
// leave through the row driver; the column controls and the code follow in dout[77:64]. The
// shim finds no ports on a parameterised root, so a short burst is set by LYNROW_ROWS.
`ifndef LYNROW_ROWS
`define LYNROW_ROWS 64
`endif

module lynrow_logic_cosim (
  input  logic [9:0]   din,
  output logic [63:32] vrd_high,
  output logic [31:0]  vrd_low,
  output logic [63:32] rst_high,
  output logic [31:0]  rst_low,
  output logic [63:32] sel_high,
  output logic [31:0]  sel_low,
  output logic [77:64] dout_high
);

  logic [77:0] dout;

  lynrow_logic #(
    .ROWS (`LYNROW_ROWS)
  ) core (
    .din  (din),
    .dout (dout)
  );

  row_driver rows (
    .sel      (dout[63:0]),
    .rst      (dout[64]),
    .vrd      (dout[65]),
    .sel_line ({sel_high, sel_low}),
    .rst_line ({rst_high, rst_low}),
    .vrd_line ({vrd_high, vrd_low})
  );

  assign dout_high = dout[77:64];

endmodule

`endif
