// cideq_buf_16: non-inverting clock buffer, 16x output.  Delays in the specify block are written
// from lib/cideq_tall_typ_1p20V_27C.lib (mid-table point) by cideq.liberty; do not edit them by
// hand (0.000 until the cell is characterized).
`timescale 1ns/1ps
module cideq_buf_16 (A, Y);
  input A;
  output Y;
  buf (Y, A);
  specify
    (A => Y) = (0.188, 0.197);
  endspecify
endmodule
