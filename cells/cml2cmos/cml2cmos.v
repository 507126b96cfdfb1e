// ==============================================================================
// cml2cmos.v    behavioural model of the CML to CMOS converter
// ==============================================================================

`timescale 1ps/1ps

module cml2cmos (A, A_N, Y, VBN, VBP, VDD, VSS);
  input  A, A_N;
  output Y;
  input  VBN, VBP;
  inout  VDD, VSS;

  assign Y = A;
endmodule
