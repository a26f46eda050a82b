* zi_tapcol_4, written by zi::views from the generator's intent
.SUBCKT zi_tapcol_4 VDD VSS
.ENDS zi_tapcol_4
