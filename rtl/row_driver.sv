`timescale 1ns / 1ps

// Row lines leave active low, so one kit inverter a line restores them in the array.
module row_driver (
  input  logic [63:0] sel,
  input  logic        rst,
  input  logic        vrd,
  output logic [63:0] sel_n,
  output logic [63:0] rst_n,
  output logic [63:0] vrd_n
);

  assign sel_n = ~sel;
  assign rst_n = ~({64{rst}} & sel);
  assign vrd_n = ~({64{vrd}} | ~sel);

endmodule
