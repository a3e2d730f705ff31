// Simulation wrapper of adc_logic for ngspice's d_cosim (Icarus): one input vector and one output
// vector, listed most significant bit first in the d_cosim instance. Not for synthesis.
`timescale 1ns / 1ps

module adc_logic_cosim (
    input  wire [22:0] in,    // {RST_N, TEST_EN, TEST_SEL, T[2:0], DH[8:1], DL[8:1], CLK}
    output wire [14:0] out    // {D[9:0], DSEL, VALID, FORCE, FDH, FDL}
);
  adc_logic u (
      .CLK(in[0]), .DL(in[8:1]), .DH(in[16:9]), .T(in[19:17]),
      .TEST_SEL(in[20]), .TEST_EN(in[21]), .RST_N(in[22]),
      .D(out[14:5]), .DSEL(out[4]), .VALID(out[3]), .FORCE(out[2]), .FDH(out[1]), .FDL(out[0])
  );

  // A progress line every ten conversions, so a long transient shows how far it has got
  // (tools/progress.py reads it from the ngspice log).
  integer conversions = 0;
  always @(posedge in[0]) begin
    conversions = conversions + 1;
    if (conversions % 10 == 0)
    begin
      $display("progress: conversion %0d, t = %0.2f us", conversions, $realtime / 1000.0);
      $fflush();
    end
  end
endmodule
