`timescale 1ns / 1ps

module lynrow_logic (
  input  logic [9:0]  din,
  output logic [76:0] dout
);

  logic capture;

  sequencer sequencer (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .wake    (din[2]),
    .sel     (dout[63:0]),
    .rst     (dout[64]),
    .vrd     (dout[65]),
    .az      (dout[66]),
    .cin     (dout[67]),
    .trk     (dout[68]),
    .clkc    (dout[69]),
    .pd      (dout[70]),
    .hold    (dout[71]),
    .busy    (dout[72]),
    .valid   (dout[73]),
    .capture (capture)
  );

  encoder encoder (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .capture (capture),
    .q       (din[9:3]),
    .bin     (dout[76:74])
  );

endmodule

`ifdef LYNROW_COSIM

// Root of the d_cosim build. The ngspice Icarus shim keeps each port in one 32-bit word, so the
// outputs are split into ports of at most 32 bits, declared from the top bit down. The row lines
// leave through the row driver; the column controls and the code follow in dout[76:64].
module lynrow_logic_cosim (
  input  logic [9:0]   din,
  output logic [63:32] vrd_n_high,
  output logic [31:0]  vrd_n_low,
  output logic [63:32] rst_n_high,
  output logic [31:0]  rst_n_low,
  output logic [63:32] sel_n_high,
  output logic [31:0]  sel_n_low,
  output logic [76:64] dout_high
);

  logic [76:0] dout;

  lynrow_logic core (
    .din  (din),
    .dout (dout)
  );

  row_driver rows (
    .sel   (dout[63:0]),
    .rst   (dout[64]),
    .vrd   (dout[65]),
    .sel_n ({sel_n_high, sel_n_low}),
    .rst_n ({rst_n_high, rst_n_low}),
    .vrd_n ({vrd_n_high, vrd_n_low})
  );

  assign dout_high = dout[76:64];

endmodule

`endif
