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

// Root of the d_cosim build. The ngspice Icarus shim keeps each port in one 32-bit word, so dout is
// split into ports of at most 32 bits. They are declared from the top bit down, which gives d_cosim
// the same pin order (dout[76] first) as one 77-bit port would.
module lynrow_logic_cosim (
  input  logic [9:0]   din,
  output logic [76:64] dout_high,
  output logic [63:32] dout_middle,
  output logic [31:0]  dout_low
);

  lynrow_logic core (
    .din  (din),
    .dout ({dout_high, dout_middle, dout_low})
  );

endmodule

`endif
