// ==============================================================================
// cml_bias.v    port model of the bias cell
// ==============================================================================

`timescale 1ps/1ps

// VBN and VBP are analog bias voltages with no logic value.
module cml_bias (VBN, VBP, VDD, VSS);
  output VBN, VBP;
  inout  VDD, VSS;
endmodule
