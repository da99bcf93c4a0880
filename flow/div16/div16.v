// div16: clock divider by 16 from cideq cells, read as is (SYNTH_NETLIST_FILES: no synthesis).
// clk_in -> cideq_inv_1 -> four TSPC divide-by-2 stages in a chain (CK of stage k+1 = Q of
// stage k): cideq_tspc_div2_2 at the input rate (the faster cell, whose lowest toggle rate
// also meets 1 MHz at ff 125 C), then three cideq_tspc_div2 at half the rate and below.
// At the 4 GHz input (flow/div16/spec.csv) clk_div2 is the 2 GHz first stage, kept for
// toggle tests, and clk_div16 the 250 MHz deserialiser clock.
// Supplies VDD/VSS are connected by the flow (pdn.tcl global connections).
module div16 (clk_in, clk_div2, clk_div16);
  input clk_in;
  output clk_div2;
  output clk_div16;

  wire ck0;
  wire q2;
  wire q3;

  cideq_inv_1 u_inv (.A(clk_in), .Y(ck0));
  cideq_tspc_div2_2 u_div1 (.CK(ck0), .Q(clk_div2));
  cideq_tspc_div2 u_div2 (.CK(clk_div2), .Q(q2));
  cideq_tspc_div2 u_div3 (.CK(q2), .Q(q3));
  cideq_tspc_div2 u_div4 (.CK(q3), .Q(clk_div16));
endmodule
