// div16: clock divider by 16 from cideq cells, read as is (SYNTH_NETLIST_FILES: no synthesis).
// clk_in -> cideq_buf_4 -> four divide-by-2 stages in a chain (CK of stage k+1 = Q of stage k):
// SPLIT
// Outputs: clk_div2 (the 2 GHz first stage, kept for toggle tests and the clock of the user's
// reset flop) and clk_div16 (the 250 MHz deserialiser clock), each through a cideq_buf_16
// for the spec's 50 / 70 fF loads (flow/div16/spec.csv), so the stages drive only the next CK.
// Supplies VDD/VSS are connected by the flow (pdn.tcl global connections).
module div16 (clk_in, reset_b, clk_div2, clk_div16);
  input clk_in;
  input reset_b;
  output clk_div2;
  output clk_div16;

  wire ck0;
  wire q1;
  wire q2;
  wire q3;
  wire q4;

  cideq_buf_4 u_inbuf (.A(clk_in), .Y(ck0));
  cideq_tspc_div2_2 u_tspc1 (.CK(ck0), .Q(q1));
  cideq_msr_div2 u_msr2 (.CK(q1), .RESET_B(reset_b), .Q(q2));
  cideq_msr_div2 u_msr3 (.CK(q2), .RESET_B(reset_b), .Q(q3));
  cideq_msr_div2 u_msr4 (.CK(q3), .RESET_B(reset_b), .Q(q4));
  cideq_buf_16 u_outbuf2 (.A(q1), .Y(clk_div2));
  cideq_buf_16 u_outbuf16 (.A(q4), .Y(clk_div16));
endmodule
