// Functional reference for any divide-by-2: Q toggles on every rising CK edge.
// Start state 0 (the SPICE bench accepts either phase).
`timescale 1ns/1ps
module cideq_ref_div2 (input CK, output reg Q);
  initial Q = 1'b0;
  always @(posedge CK) Q <= ~Q;
endmodule
