// A3 chain `c1_slowest` (architecture 5.12): inv_1 -> nand4_1 (A; B, C, D tied high) -> a221oi_2 (C1; A1 high,
// A2 low, B1 high, B2 low). a221oi_2 is tied in the slowest of C1's sensitising states by its `when` groups'
// cell_rise and cell_fall at the nominal point: the state the default group picks there, the other end from
// c1_fastest; STA must take this state's `when` group (design review F6). A test finds the state from the tables.
// Not in the chain bench (sta/chains/), so not gated: run by hand, `yocin chain --simulate --chains sta/tied`.
// Its max-analysis path misses 5 % through the capacitance-range tops that load its first two stages
// (rise/fall_capacitance_range over every state and grid point, architecture 5.7), with or without the `when`
// groups: the chain report for the tied chains; the state-dependent-arc issue stands blocked on it.
// One definition of the chain: yocin.chain reads it for a deck (benches/chain.sp.j2) and for OpenSTA
// (sta/dcalc.tcl). Stages in path order; a tied side input is 1'b1 or 1'b0.
module c1_slowest (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand4_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .D(1'b1), .Y(n2));
  sky130_fd_sc_hd__a221oi_2 u3 (.A1(1'b1), .A2(1'b0), .B1(1'b1), .B2(1'b0), .C1(n2), .Y(out));
endmodule
