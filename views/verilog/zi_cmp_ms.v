// zi_cmp_ms, written by scripts/write_verilog.tcl from the generator's intent, delays from zi_rowguard_tt.lib
`timescale 1ns/1ps
module zi_cmp_ms (INP, INN, CKP, CKN, QP, QN, Q, IBT, IBK);
  input INP, INN, CKP, CKN, IBT, IBK;
  output QP, QN, Q;
  reg decision = 1'b0;
  always @(negedge CKP) decision <= INP;
  assign QP = decision;
  assign QN = ~decision;
  assign Q = decision;
  specify
    (negedge CKP => (Q +: INP)) = (0.406432, 0.330216);
  endspecify
endmodule
