// Chain mux_s_negative: inv_1 -> mux2i_1 (S; A0 low, A1 high) -> inv_1.
// mux2i_1 S -> Y is non_unate. With A0 = 0 and A1 = 1, Y falls as S rises and the stage inverts.
// STA must time it by the negative_unate groups and leave the positive_unate groups of the other state aside.
// mux_s_positive ties the other sensitising state. Stages in path order; a tied side input is 1'b1 or 1'b0.
module mux_s_negative (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__mux2i_1 u2 (.A0(1'b0), .A1(1'b1), .S(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(out));
endmodule
