// zi_tapcol_4, written by scripts/write_verilog.tcl from the generator's intent
`timescale 1ns/1ps
module zi_tapcol_4 ();
endmodule
