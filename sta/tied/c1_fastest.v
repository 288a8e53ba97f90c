// Tied chain c1_fastest: inv_1 -> nand4_1 (A; B, C, D high) -> a221oi_2 (C1; A1 low, A2 low, B1 low, B2 low).
// a221oi_2 is tied in the fastest of C1's sensitising states by its `when` groups at the nominal point.
// Stages in path order; a tied side input is 1'b1 or 1'b0.
module c1_fastest (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand4_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .D(1'b1), .Y(n2));
  sky130_fd_sc_hd__a221oi_2 u3 (.A1(1'b0), .A2(1'b0), .B1(1'b0), .B2(1'b0), .C1(n2), .Y(out));
endmodule
