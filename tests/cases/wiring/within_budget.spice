* zi_cmp_ms wiring, hand-written with every row inside its budget
.subckt zi_cmp_ms INP INN CKP CKN QP QN Q IBT IBK VCC VDD VSS
XR1 VCC op_m VSS rppd l=1.08u w=1u
XR2 VCC on_m VSS rppd l=1.08u w=1u
* master stage
Cw0 op_m VSS 3.0f
Cw1 on_m VSS 3.0f
Cw2 op_m on_m 0.5f
Cw3 l_m VSS 3.5f
Cw4 c1p_m VSS 2.0f
Cw5 c1n_m VSS 2.0f
Cw6 CKP c1p_m 0.4f
Cw7 CKP c1n_m 0.4f
Cw8 CKN c1p_m 0.3f
Cw9 CKN c1n_m 0.3f
Cw10 tail_m VSS 2.5f
Cw11 fp_m VSS 2.0f
Cw12 fn_m VSS 2.0f
* slave stage
Cw13 op_s VSS 1.5f
Cw14 on_s VSS 1.5f
Cw15 op_s on_s 0.5f
Cw16 l_s VSS 3.5f
Cw17 c1p_s VSS 2.0e-15
Cw18 c1n_s VSS 2.0e-15
Cw19 CKP c1p_s 3.0e-16
Cw20 CKP c1n_s 3.0e-16
Cw21 CKN c1p_s 4.0e-16
Cw22 CKN c1n_s
+ 4.0e-16
Cw23 tail_s VSS 2.5f
Cw24 ip_s VSS 2.0f
Cw25 in_s VSS 2.0f
Cw26 CKN ip_s 0.2f
Cw27 CKN in_s 0.2f
* ports
Cw28 INP VSS 1.0f
Cw29 INN VSS 1.0f
Cw30 QP VSS 2.0f
Cw31 QN VSS 2.0f
Cw32 CKP VSS 3.0f
Cw33 CKN VSS 3.0f
Cw34 CKP CKN 0.1f
.ends zi_cmp_ms
