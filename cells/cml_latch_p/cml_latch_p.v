// ==============================================================================
// cml_latch_p.v    behavioural model of the CML latch
// ==============================================================================

`timescale 1ps/1ps

module cml_latch_p (D, D_N, CK, CK_N, Q, Q_N, VBN, VBP, VDD, VSS);
  input  D, D_N, CK, CK_N;
  output Q, Q_N;
  input  VBN, VBP;
  inout  VDD, VSS;

  reg state;

  // transparent while CK is high
  always @(*)
    if (CK)
      state = D;

  assign Q   = state;
  assign Q_N = ~state;
endmodule
