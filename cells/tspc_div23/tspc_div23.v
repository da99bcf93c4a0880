// cideq_tspc_div23: 2/3 dual-modulus prescaler.  MC high: Q divides CK by 3 (high for one CK
// cycle in three); MC low: by 2.  Two flip-flops on the rising CK edge: q (Q) and s, the second
// flip-flop, which samples NAND(Q, MC) on every rising edge; q's next value is !q & s.  So MC
// is sampled on the rising CK edge, as a D input, and acts on Q one edge later (the circuit
// samples it in the second flip-flop's input stage).  With MC low s is 1 after one edge and Q
// toggles; with MC high s = !Q of the edge before and Q = NOR(Q, Q one edge before).
// The silicon starts in any state; the model starts at q = 0, s = 1 (benches compare phases).
// Delays in the specify block are written from lib/cideq_tall_typ_1p20V_27C.lib (mid-table
// point) by cideq.liberty; do not edit them by hand (0.000 until the cell is characterized).
`timescale 1ns/1ps
module cideq_tspc_div23 (CK, MC, Q);
  input CK;
  input MC;
  output Q;
  reg q, s;
  initial begin
    q = 1'b0;
    s = 1'b1;
  end
  always @(posedge CK) begin
    q <= ~q & s;
    s <= ~(q & MC);
  end
  buf (Q, q);
  specify
    (posedge CK => (Q +: 1'b1)) = (0.000, 0.000);
  endspecify
endmodule
