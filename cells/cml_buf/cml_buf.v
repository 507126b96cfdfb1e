// ==============================================================================
// cml_buf.v    behavioural model of the CML buffer
// ==============================================================================

`timescale 1ps/1ps

module cml_buf (A, A_N, Y, Y_N, VBN, VBP, VDD, VSS);
  input  A, A_N;
  output Y, Y_N;
  input  VBN, VBP;
  inout  VDD, VSS;

  assign Y   = A;
  assign Y_N = A_N;
endmodule
