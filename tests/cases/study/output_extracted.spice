* Output-stage MOS devices of zi_cmp_ms as extracted by Magic, for the device size check
X1 VDD qb_o Q VDD sg13_lv_pmos ad=0.7616p pd=5.16u as=0.7616p ps=5.16u w=2.24u l=0.13u pre_layout=0
X4 VSS d_o out_o VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.26u pre_layout=0
X8 VSS d_o d_o VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.26u pre_layout=0
X15 VDD pb_o t_o VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X16 VSS qb_o Q VSS sg13_lv_nmos ad=0.5032p pd=3.64u as=0.5032p ps=3.64u w=1.48u l=0.13u pre_layout=0
X20 pb_o pb_o VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X26 t_o yp_o d_o VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X29 t_o pb_o VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X41 VSS out_o qb_o VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X42 t_o pb_o VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X49 VDD pb_o pb_o VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
X55 t_o yn_o out_o VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X58 VDD pb_o t_o VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
X68 VDD out_o qb_o VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
