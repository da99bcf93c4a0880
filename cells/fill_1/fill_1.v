// cideq_fill_1: one filler site; no logic.
module cideq_fill_1 ();
endmodule
