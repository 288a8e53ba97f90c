// Chain later: inv_1 -> nand4_1 (D; A, B, C high) -> a221oi_2 (B1; A1 high, A2 low, B2 high, C1 low).
// a221oi_2 is tied in B1's slowest side state at the nominal point on both edges, so the `when` group STA must
// take holds what the default group picks there.
// Stages in path order; a tied side input is 1'b1 or 1'b0.
module later (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand4_1 u2 (.A(1'b1), .B(1'b1), .C(1'b1), .D(n1), .Y(n2));
  sky130_fd_sc_hd__a221oi_2 u3 (.A1(1'b1), .A2(1'b0), .B1(n2), .B2(1'b1), .C1(1'b0), .Y(out));
endmodule
