// zi_cmp_bias, written by scripts/write_verilog.tcl from the generator's intent
`timescale 1ns/1ps
module zi_cmp_bias (IBT, IBK);
  output IBT, IBK;
endmodule
