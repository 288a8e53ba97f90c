// Tied chain a1_b1l_b2h: inv_1 -> nand4_1 (A; B, C, D high) -> a221oi_2 (A1; A2 high, B1 low, B2 high,
// C1 low). a221oi_2 is tied in one sensitising state of A1, so STA must take that state's `when` group.
// Stages in path order; a tied side input is 1'b1 or 1'b0.
module a1_b1l_b2h (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand4_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .D(1'b1), .Y(n2));
  sky130_fd_sc_hd__a221oi_2 u3 (.A1(n2), .A2(1'b1), .B1(1'b0), .B2(1'b1), .C1(1'b0), .Y(out));
endmodule
