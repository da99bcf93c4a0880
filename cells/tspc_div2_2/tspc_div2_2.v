// cideq_tspc_div2_2: divide-by-2, Q toggles on every rising CK edge.
// The silicon starts in either state; the model starts at 0 (benches compare
// both phases).  Delays in the specify block are written from
// lib/cideq_tall_typ_1p20V_27C.lib (mid-table point) by cideq.liberty; do not edit them by hand.
`timescale 1ns/1ps
module cideq_tspc_div2_2 (CK, Q);
  input CK;
  output Q;
  reg q;
  initial q = 1'b0;
  always @(posedge CK) q <= ~q;
  buf (Q, q);
  specify
    (posedge CK => (Q +: 1'b1)) = (0.201, 0.184);
  endspecify
endmodule
