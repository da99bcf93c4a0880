// cideq_tielo: constant 0 on LO.
module cideq_tielo (LO);
  output LO;
  assign LO = 1'b0;
endmodule
