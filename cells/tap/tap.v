// cideq_tap: well and substrate ties; no logic.
module cideq_tap ();
endmodule
