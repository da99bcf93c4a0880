// div16: clock divider by 16 from cideq cells, read as is (SYNTH_NETLIST_FILES: no synthesis).
// clk_in -> cideq_buf_4 -> four TSPC divide-by-2 stages in a chain (CK of stage k+1 = Q of
// stage k): cideq_tspc_div2_2 at the input rate (the faster cell, whose lowest toggle rate
// also meets 1 MHz at ff 125 C), then three cideq_tspc_div2 at half the rate and below.
// At the 4 GHz input (flow/div16/spec.csv) clk_div2 is the 2 GHz first stage, kept for
// toggle tests, and clk_div16 the 250 MHz deserialiser clock; each output port is driven
// by a cideq_buf_4 (the spec's 50 / 70 fF loads), so the stages drive only the next CK.
// Supplies VDD/VSS are connected by the flow (pdn.tcl global connections).
module div16 (clk_in, clk_div2, clk_div16);
  input clk_in;
  output clk_div2;
  output clk_div16;

  wire ck0;
  wire q1;
  wire q2;
  wire q3;
  wire q4;

  cideq_buf_4 u_inbuf (.A(clk_in), .Y(ck0));
  cideq_tspc_div2_2 u_div1 (.CK(ck0), .Q(q1));
  cideq_tspc_div2 u_div2 (.CK(q1), .Q(q2));
  cideq_tspc_div2 u_div3 (.CK(q2), .Q(q3));
  cideq_tspc_div2 u_div4 (.CK(q3), .Q(q4));
  cideq_buf_4 u_outbuf2 (.A(q1), .Y(clk_div2));
  cideq_buf_4 u_outbuf16 (.A(q4), .Y(clk_div16));
endmodule
