// A3 chain `a1_b1l_b2h` (architecture 5.12): inv_1 -> nand4_1 (A; B, C, D tied high) -> a221oi_2 (A1; A2 high,
// B1 low, B2 high, C1 low). a221oi_2 is tied in one sensitising state of its A1 arc; STA must take that state's
// `when` group, not the default group of each point's slowest state (design review F6). The a1_* chains hold
// each sensitising state of A1 once (a test compares them with the cell's states).
// Not in the chain bench (sta/chains/), so not gated: run by hand, `yocin chain --simulate --chains sta/tied`.
// Its max-analysis path misses 5 % through the capacitance-range tops that load its first two stages
// (rise/fall_capacitance_range over every state and grid point, architecture 5.7), with or without the `when`
// groups: the chain report for the tied chains; the state-dependent-arc issue stands blocked on it.
// One definition of the chain: yocin.chain reads it for a deck (benches/chain.sp.j2) and for OpenSTA
// (sta/dcalc.tcl). Stages in path order; a tied side input is 1'b1 or 1'b0.
module a1_b1l_b2h (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand4_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .D(1'b1), .Y(n2));
  sky130_fd_sc_hd__a221oi_2 u3 (.A1(n2), .A2(1'b1), .B1(1'b0), .B2(1'b1), .C1(1'b0), .Y(out));
endmodule
