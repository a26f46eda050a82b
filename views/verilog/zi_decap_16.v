// zi_decap_16, written by scripts/write_verilog.tcl from the generator's intent
`timescale 1ns/1ps
module zi_decap_16 ();
endmodule
