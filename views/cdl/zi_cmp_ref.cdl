* zi_cmp_ref, written by zi::views from the generator's intent
.SUBCKT zi_cmp_ref INP INN CKP CKN QP QN Q IBT VCC VDD VSS
XQ1M c1p_m INP tail_m VSS npn13G2 Nx=1
XQ2M c1n_m INN tail_m VSS npn13G2 Nx=1
XQ3M on_m CKP c1p_m VSS npn13G2 Nx=1
XQ4M L_m CKN c1p_m VSS npn13G2 Nx=1
XQ5M op_m CKP c1n_m VSS npn13G2 Nx=1
XQ6M L_m CKN c1n_m VSS npn13G2 Nx=1
XQ7M on_m op_m L_m VSS npn13G2 Nx=1
XQ8M op_m on_m L_m VSS npn13G2 Nx=1
XRL1M VCC op_m VSS rppd w=2u l=1.35u m=1 b=0
XRL2M VCC on_m VSS rppd w=2u l=1.35u m=1 b=0
XQTM tail_m bt te_m VSS npn13G2 Nx=4
XRTPM te_m VSS VSS rppd w=1u l=0.73u m=1 b=0
XRTNM te_m VSS VSS rppd w=1u l=0.73u m=1 b=0
XQ1S c1p_s ip_s tail_s VSS npn13G2 Nx=1
XQ2S c1n_s in_s tail_s VSS npn13G2 Nx=1
XQ3S on_s CKN c1p_s VSS npn13G2 Nx=1
XQ4S L_s CKP c1p_s VSS npn13G2 Nx=1
XQ5S op_s CKN c1n_s VSS npn13G2 Nx=1
XQ6S L_s CKP c1n_s VSS npn13G2 Nx=1
XQ7S on_s op_s L_s VSS npn13G2 Nx=1
XQ8S op_s on_s L_s VSS npn13G2 Nx=1
XRL1S VCC op_s VSS rppd w=2u l=1.23u m=1 b=0
XRL2S VCC on_s VSS rppd w=2u l=1.23u m=1 b=0
XQTS tail_s bt te_s VSS npn13G2 Nx=4
XRTPS te_s VSS VSS rppd w=1u l=0.73u m=1 b=0
XRTNS te_s VSS VSS rppd w=1u l=0.73u m=1 b=0
XQFPM VCC op_m fp_m VSS npn13G2 Nx=1
XRSHPM fp_m ip_s VSS rppd w=1u l=2.05u m=1 b=0
XQFCPM ip_s vb fcp_m VSS npn13G2 Nx=1
XQFSPM fcp_m bt fsp_m VSS npn13G2 Nx=1
XRFSPM fsp_m VSS VSS rppd w=1u l=1.73u m=1 b=0
XQFNM VCC on_m fn_m VSS npn13G2 Nx=1
XRSHNM fn_m in_s VSS rppd w=1u l=2.05u m=1 b=0
XQFCNM in_s vb fcn_m VSS npn13G2 Nx=1
XQFSNM fcn_m bt fsn_m VSS npn13G2 Nx=1
XRFSNM fsn_m VSS VSS rppd w=1u l=1.73u m=1 b=0
XQFPS VCC op_s QP VSS npn13G2 Nx=1
XQFCPS QP IBT fcp_s VSS npn13G2 Nx=1
XQFSPS fcp_s bt fsp_s VSS npn13G2 Nx=1
XRFSPS fsp_s VSS VSS rppd w=1u l=3.23u m=1 b=0
XQFNS VCC on_s QN VSS npn13G2 Nx=1
XQFCNS QN IBT fcn_s VSS npn13G2 Nx=1
XQFSNS fcn_s bt fsn_s VSS npn13G2 Nx=1
XRFSNS fsn_s VSS VSS rppd w=1u l=3.23u m=1 b=0
XROSP_1 QP rosp_1 VSS rppd w=1u l=4.08u m=1 b=0
XROSP_2 rosp_1 rosp_2 VSS rppd w=1u l=4.08u m=1 b=0
XROSP_3 rosp_2 rosp_3 VSS rppd w=1u l=4.08u m=1 b=0
XROSP_4 rosp_3 xp_o VSS rppd w=1u l=4.08u m=1 b=0
XQOCP xp_o va ocp_o VSS npn13G2 Nx=1
XQOSP ocp_o bt osp_o VSS npn13G2 Nx=1
XRODP osp_o VSS VSS rppd w=1u l=3.23u m=1 b=0
XQOLP VDD xp_o yp_o VSS npn13G2 Nx=1
XROLP_1 yp_o rolp_1 VSS rppd w=0.5u l=4.27u m=1 b=0
XROLP_2 rolp_1 rolp_2 VSS rppd w=0.5u l=4.27u m=1 b=0
XROLP_3 rolp_2 VSS VSS rppd w=0.5u l=4.27u m=1 b=0
XROSN_1 QN rosn_1 VSS rppd w=1u l=4.08u m=1 b=0
XROSN_2 rosn_1 rosn_2 VSS rppd w=1u l=4.08u m=1 b=0
XROSN_3 rosn_2 rosn_3 VSS rppd w=1u l=4.08u m=1 b=0
XROSN_4 rosn_3 xn_o VSS rppd w=1u l=4.08u m=1 b=0
XQOCN xn_o va ocn_o VSS npn13G2 Nx=1
XQOSN ocn_o bt osn_o VSS npn13G2 Nx=1
XRODN osn_o VSS VSS rppd w=1u l=3.23u m=1 b=0
XQOLN VDD xn_o yn_o VSS npn13G2 Nx=1
XROLN_1 yn_o roln_1 VSS rppd w=0.5u l=4.27u m=1 b=0
XROLN_2 roln_1 roln_2 VSS rppd w=0.5u l=4.27u m=1 b=0
XROLN_3 roln_2 VSS VSS rppd w=0.5u l=4.27u m=1 b=0
XROB_1 pb_o rob_1 VSS rppd w=0.5u l=4.05u m=1 b=0
XROB_2 rob_1 rob_2 VSS rppd w=0.5u l=4.05u m=1 b=0
XROB_3 rob_2 rob_3 VSS rppd w=0.5u l=4.05u m=1 b=0
XROB_4 rob_3 rob_4 VSS rppd w=0.5u l=4.05u m=1 b=0
XROB_5 rob_4 rob_5 VSS rppd w=0.5u l=4.05u m=1 b=0
XROB_6 rob_5 rob_6 VSS rppd w=0.5u l=4.05u m=1 b=0
XROB_7 rob_6 rob_7 VSS rppd w=0.5u l=4.05u m=1 b=0
XROB_8 rob_7 rob_8 VSS rppd w=0.5u l=4.05u m=1 b=0
XROB_9 rob_8 VSS VSS rppd w=0.5u l=4.05u m=1 b=0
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
XQB bt bt be VSS npn13G2 Nx=1
XRB_1 be rb_1 VSS rppd w=0.5u l=2.65u m=1 b=0
XRB_2 rb_1 VSS VSS rppd w=0.5u l=2.65u m=1 b=0
XRBA_1 va rba_1 VSS rppd w=0.5u l=3.13u m=1 b=0
XRBA_2 rba_1 bt VSS rppd w=0.5u l=3.13u m=1 b=0
XRBB_1 vb rbb_1 VSS rppd w=0.5u l=2.97u m=1 b=0
XRBB_2 rbb_1 rbb_2 VSS rppd w=0.5u l=2.97u m=1 b=0
XRBB_3 rbb_2 va VSS rppd w=0.5u l=2.97u m=1 b=0
XRBC_1 IBT rbc_1 VSS rppd w=0.5u l=3.13u m=1 b=0
XRBC_2 rbc_1 vb VSS rppd w=0.5u l=3.13u m=1 b=0
.ENDS zi_cmp_ref
