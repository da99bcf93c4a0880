// Development model of a divide-by-2 cell (ports CK Q VDD VSS, specify delays).
`timescale 1ns/1ps
module test_div2 (CK, Q, VDD, VSS);
  input CK;
  output Q;
  inout VDD, VSS;
  reg q;
  initial q = 1'b0;
  always @(posedge CK) q <= ~q;
  buf (Q, q);
  specify
    (posedge CK => (Q +: Q)) = (0.060, 0.055);
  endspecify
endmodule
