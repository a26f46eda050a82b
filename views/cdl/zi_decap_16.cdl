* zi_decap_16, written by zi::views from the generator's intent
.SUBCKT zi_decap_16 VDD VSS
XMN VSS VDD VSS VSS sg13_lv_nmos w=1.2u l=3u ng=2 m=1
XMP VDD VSS VDD VDD sg13_lv_pmos w=2.3u l=3u ng=2 m=1
.ENDS zi_decap_16
