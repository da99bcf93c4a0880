// cideq_tiehi: constant 1 on HI.
module cideq_tiehi (HI);
  output HI;
  assign HI = 1'b1;
endmodule
