// Chain mux_s_positive: inv_1 -> mux2i_1 (S; A0 high, A1 low) -> inv_1.
// mux2i_1 S -> Y is non_unate. With A0 = 1 and A1 = 0, Y rises as S rises and the stage does not invert.
// STA must time it by the positive_unate groups and leave the negative_unate groups of the other state aside.
// mux_s_negative ties the other sensitising state. Stages in path order; a tied side input is 1'b1 or 1'b0.
module mux_s_positive (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__mux2i_1 u2 (.A0(1'b1), .A1(1'b0), .S(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(out));
endmodule
