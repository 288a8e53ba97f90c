// Chain clocked: sdfxtp_1 (CLK; D high, SCD low, SCE low; D low for Q falling) -> nand2_1 (A; B high) -> inv_1.
// The chain's input is the flip-flop's clock, which only rises, so its two cases are Q's rise and Q's fall, from
// two clock rises. The file ties D high, the level Q takes at the first rise, and the deck moves D low before the
// second. OpenSTA times CLK -> Q whatever D holds. Stages in path order; a tied side input is 1'b1 or 1'b0.
module clocked (in, out);
  input in;
  output out;
  wire n1, n2;

  sky130_fd_sc_hd__sdfxtp_1 u1 (.CLK(in), .D(1'b1), .SCD(1'b0), .SCE(1'b0), .Q(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(out));
endmodule
