* zi_decap_16 as a hand-written schematic, a test input of bench/decap.py; its sizes are not the drawn cell's
.subckt zi_decap_16 VDD VSS
XMN VSS VDD VSS VSS sg13_lv_nmos w=1.4u l=3u ng=2 m=1
XMP VDD VSS VDD VDD sg13_lv_pmos w=2.4u l=3u ng=2 m=1
.ends zi_decap_16
