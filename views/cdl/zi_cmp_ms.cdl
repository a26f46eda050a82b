* zi_cmp_ms, written by zi::views from the generator's intent
.SUBCKT zi_cmp_ms INP INN CKP CKN QP QN IBT IBK VCC VSS
XQ1M c1p_m INP tail_m VSS npn13G2 Nx=1
XQ2M c1n_m INN tail_m VSS npn13G2 Nx=1
XQ3M on_m CKP c1p_m VSS npn13G2 Nx=1
XQ4M L_m CKN c1p_m VSS npn13G2 Nx=1
XQ5M op_m CKP c1n_m VSS npn13G2 Nx=1
XQ6M L_m CKN c1n_m VSS npn13G2 Nx=1
XQ7M on_m op_m L_m VSS npn13G2 Nx=1
XQ8M op_m on_m L_m VSS npn13G2 Nx=1
XRL1M VCC op_m VSS rppd w=1u l=1.08u m=1 b=0
XRL2M VCC on_m VSS rppd w=1u l=1.08u m=1 b=0
XQTM tail_m bt te_m VSS npn13G2 Nx=4
XRTM te_m VSS VSS rppd w=1u l=0.8u m=1 b=0
XQK1M k1_m IBK ke_m VSS npn13G2 Nx=2
XQK2M k2_m va k1_m VSS npn13G2 Nx=1
XQK3M L_m IBT k2_m VSS npn13G2 Nx=1
XRKM ke_m VSS VSS rppd w=0.5u l=2.81u m=1 b=0
XQ1S c1p_s ip_s tail_s VSS npn13G2 Nx=1
XQ2S c1n_s in_s tail_s VSS npn13G2 Nx=1
XQ3S on_s CKN c1p_s VSS npn13G2 Nx=1
XQ4S L_s CKP c1p_s VSS npn13G2 Nx=1
XQ5S op_s CKN c1n_s VSS npn13G2 Nx=1
XQ6S L_s CKP c1n_s VSS npn13G2 Nx=1
XQ7S on_s op_s L_s VSS npn13G2 Nx=1
XQ8S op_s on_s L_s VSS npn13G2 Nx=1
XRL1S VCC op_s VSS rppd w=1u l=1.08u m=1 b=0
XRL2S VCC on_s VSS rppd w=1u l=1.08u m=1 b=0
XQTS tail_s bt te_s VSS npn13G2 Nx=4
XRTS te_s VSS VSS rppd w=1u l=0.8u m=1 b=0
XQK1S k1_s IBK ke_s VSS npn13G2 Nx=2
XQK2S k2_s va k1_s VSS npn13G2 Nx=1
XQK3S L_s IBT k2_s VSS npn13G2 Nx=1
XRKS ke_s VSS VSS rppd w=0.5u l=2.81u m=1 b=0
XQFPM VCC op_m fp_m VSS npn13G2 Nx=1
XRSHPM fp_m ip_s VSS rppd w=1u l=1.02u m=1 b=0
XQFCPM ip_s vb fcp_m VSS npn13G2 Nx=1
XQFSPM fcp_m bt fsp_m VSS npn13G2 Nx=2
XRFSPM fsp_m VSS VSS rppd w=1u l=0.85u m=1 b=0
XQFNM VCC on_m fn_m VSS npn13G2 Nx=1
XRSHNM fn_m in_s VSS rppd w=1u l=1.02u m=1 b=0
XQFCNM in_s vb fcn_m VSS npn13G2 Nx=1
XQFSNM fcn_m bt fsn_m VSS npn13G2 Nx=2
XRFSNM fsn_m VSS VSS rppd w=1u l=0.85u m=1 b=0
XQFPS VCC op_s QP VSS npn13G2 Nx=1
XQFCPS QP IBT fcp_s VSS npn13G2 Nx=1
XQFSPS fcp_s bt fsp_s VSS npn13G2 Nx=1
XRFSPS fsp_s VSS VSS rppd w=1u l=1.73u m=1 b=0
XQFNS VCC on_s QN VSS npn13G2 Nx=1
XQFCNS QN IBT fcn_s VSS npn13G2 Nx=1
XQFSNS fcn_s bt fsn_s VSS npn13G2 Nx=1
XRFSNS fsn_s VSS VSS rppd w=1u l=1.73u m=1 b=0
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
XQBK IBK IBK bke VSS npn13G2 Nx=1
XRBK_1 bke rbk_1 VSS rppd w=0.5u l=4.05u m=1 b=0
XRBK_2 rbk_1 rbk_2 VSS rppd w=0.5u l=4.05u m=1 b=0
XRBK_3 rbk_2 rbk_3 VSS rppd w=0.5u l=4.05u m=1 b=0
XRBK_4 rbk_3 rbk_4 VSS rppd w=0.5u l=4.05u m=1 b=0
XRBK_5 rbk_4 rbk_5 VSS rppd w=0.5u l=4.05u m=1 b=0
XRBK_6 rbk_5 rbk_6 VSS rppd w=0.5u l=4.05u m=1 b=0
XRBK_7 rbk_6 rbk_7 VSS rppd w=0.5u l=4.05u m=1 b=0
XRBK_8 rbk_7 rbk_8 VSS rppd w=0.5u l=4.05u m=1 b=0
XRBK_9 rbk_8 VSS VSS rppd w=0.5u l=4.05u m=1 b=0
.ENDS zi_cmp_ms
