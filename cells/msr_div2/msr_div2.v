// cideq_msr_div2: static divide-by-2 with asynchronous active-low reset.  While RESET_B is
// high Q toggles on every rising CK edge; RESET_B low clears Q at once and holds it at 0, and
// the first rising CK edge after RESET_B has returned high sets Q.  The silicon starts in
// either state; the model starts at 0 (benches compare both phases).  Delays in the specify
// block (CK -> Q, the RESET_B -> Q clear) and the $recrem limits (RESET_B's recovery and
// removal against CK, which may be negative) are written from
// lib/cideq_tall_typ_1p20V_27C.lib (mid-table point) by cideq.liberty; do not edit them by
// hand.  RESET_B's min_pulse_width has no $width here: yosys -specify refuses $width.
`timescale 1ns/1ps
module cideq_msr_div2 (CK, RESET_B, Q);
  input CK;
  input RESET_B;
  output Q;
  reg q;
  initial q = 1'b0;
  always @(posedge CK or negedge RESET_B)
    if (!RESET_B) q <= 1'b0;
    else q <= ~q;
  buf (Q, q);
  specify
    (posedge CK => (Q +: 1'b1)) = (0.318, 0.287);
    (negedge RESET_B => (Q +: 1'b0)) = (0.517);
    $recrem(posedge RESET_B, posedge CK, 0.034, 0.076);
  endspecify
endmodule
