`timescale 1ns / 1ps

// Named ports for the place-and-route flow. The vectors of lynrow_logic suit the d_cosim
// bridges, but here each signal needs its own delay in the SDC and its own name in the reports.
module lynrow_logic_top (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wake,
  input  logic [7:1]  q,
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
  output logic [2:0]  bin,
  output logic        clamp
);

  logic [77:0] dout;

  lynrow_logic core (
    .din  ({q, wake, rst_n, clk}),
    .dout (dout)
  );

  assign sel   = dout[63:0];
  assign rst   = dout[64];
  assign vrd   = dout[65];
  assign az    = dout[66];
  assign cin   = dout[67];
  assign trk   = dout[68];
  assign clkc  = dout[69];
  assign pd    = dout[70];
  assign hold  = dout[71];
  assign busy  = dout[72];
  assign valid = dout[73];
  assign bin   = dout[76:74];
  assign clamp = dout[77];

endmodule
