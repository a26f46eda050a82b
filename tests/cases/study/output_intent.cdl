* Output-stage MOS devices of zi_cmp_ms as the generator's CDL gives them, for the device size check
XMP0 pb_o pb_o VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XMP1 t_o pb_o VDD VDD sg13_lv_pmos w=8u l=0.26u ng=4 m=1
XMP2 d_o yp_o t_o VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP3 out_o yn_o t_o VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN1 d_o d_o VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 m=1
XMN2 out_o d_o VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 m=1
XMN3 qb_o out_o VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP4 qb_o out_o VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN4 Q qb_o VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
XMP5 Q qb_o VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
