// ==============================================================================
// cml_tap.v    port model of the row end cell
// ==============================================================================

`timescale 1ps/1ps

// The cell holds only decoupling on its bias straps.
module cml_tap (VBN, VBP, VDD, VSS);
  input  VBN, VBP;
  inout  VDD, VSS;
endmodule
