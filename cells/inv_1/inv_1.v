// cideq_inv_1: inverter.  Delays in the specify block are written from
// lib/cideq_tall_typ_1p20V_27C.lib (mid-table point) by cideq.liberty; do not edit them by hand.
`timescale 1ns/1ps
module cideq_inv_1 (A, Y);
  input A;
  output Y;
  not (Y, A);
  specify
    (A => Y) = (0.217, 0.199);
  endspecify
endmodule
