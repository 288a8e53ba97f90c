// Tied chain leading_a1_b1h_b2l: a221oi_2 (A1; A2 high, B1 high, B2 low, C1 low) -> nand4_1 (C; A, B, D high)
// -> inv_1. a221oi_2 leads, tied in one sensitising state of A1, so the output slew STA carries from it
// reaches nand4_1's delay.
// Stages in path order; a tied side input is 1'b1 or 1'b0.
module leading_a1_b1h_b2l (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__a221oi_2 u1 (.A1(in), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y(n1));
  sky130_fd_sc_hd__nand4_1 u2 (.A(1'b1), .B(1'b1), .C(n1), .D(1'b1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(out));
endmodule
