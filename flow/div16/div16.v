// div16: clock divider by 16 from cideq cells, read as is (SYNTH_NETLIST_FILES: no synthesis).
// clk_in -> cideq_buf_4 -> four divide-by-2 stages in a chain (CK of stage k+1 = Q of stage k):
// two TSPC stages (cideq_tspc_div2_2 at 4 GHz, cideq_tspc_div2 at 2 GHz), then two static
// master-slave stages cideq_msr_div2 (at 1 GHz and 500 MHz) whose RESET_B is the reset_b port.
// The split: an msr stage goes where its input rate keeps the Liberty's margin at ss 1.08 V
// 125 C.  One TSPC + three msr was routed and timed first: at ss the msr stage at 2 GHz meets
// its CK min_period by 0.015 ns (0.4848 ns against the 0.500 ns period; the bench's highest
// toggle rate then, 2.27 GHz, is 0.44 ns; since the ptap ring of issue 18 it is 2.00 GHz and
// min_period 0.55 ns) but fails its min_pulse_width: the TSPC stage's high pulse is
// 0.238 ns against the 0.274 ns required (slack -0.036 ns), the low 0.261 against 0.284
// (-0.023).  So two TSPC + two msr: at 1 GHz the first msr stage has period and pulse
// slacks of about 0.5 and 0.19 ns at ss, and cideq_tspc_div2 at 2 GHz (min_period 0.3011 ns,
// pulse width 0.201 ns at ss) meets both.  The TSPC stages cannot be reset: after a reset
// the ÷16 phase is fixed relative to clk_d4 (u_tspc2/Q), and relative to clk_div2 it keeps
// u_tspc2's freedom of one clk_div2 period (tests/test_div16_reset.py).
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
  cideq_tspc_div2 u_tspc2 (.CK(q1), .Q(q2));
  cideq_msr_div2 u_msr3 (.CK(q2), .RESET_B(reset_b), .Q(q3));
  cideq_msr_div2 u_msr4 (.CK(q3), .RESET_B(reset_b), .Q(q4));
  cideq_buf_16 u_outbuf2 (.A(q1), .Y(clk_div2));
  cideq_buf_16 u_outbuf16 (.A(q4), .Y(clk_div16));
endmodule
