// Chain first: inv_1 -> nand2_1 (A; B high) -> inv_1.
// nand2_1 has one sensitising state on A, so STA has one timing group to take.
// Stages in path order; a tied side input is 1'b1 or 1'b0.
module first (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(out));
endmodule
