// zi_cmp_ref, written by scripts/write_verilog.tcl from the generator's intent, delays from zi_rowguard_tt.lib
`timescale 1ns/1ps
module zi_cmp_ref (INP, INN, CKP, CKN, QP, QN, Q, IBT);
  input INP, INN, CKP, CKN, IBT;
  output QP, QN, Q;
  reg decision = 1'b0;
  always @(negedge CKP) decision <= INP;
  assign QP = decision;
  assign QN = ~decision;
  assign Q = decision;
  specify
    (negedge CKP => (Q +: INP)) = (0.405407, 0.32457);
  endspecify
endmodule
