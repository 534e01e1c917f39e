`timescale 1ns / 1ps

module row_driver (
  input  logic [63:0] sel,
  input  logic        rst,
  input  logic        vrd,
  output logic [63:0] sel_line,
  output logic [63:0] rst_line,
  output logic [63:0] vrd_line
);

  assign sel_line = sel;
  assign rst_line = {64{rst}} & sel;
  assign vrd_line = {64{vrd}} | ~sel;

endmodule
