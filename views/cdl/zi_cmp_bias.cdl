* zi_cmp_bias, written by zi::views from the generator's intent
.SUBCKT zi_cmp_bias IBT IBK VCC VSS
XMP1 n1 pg VCC VCC sg13_hv_pmos w=6u l=2u ng=1 m=1
XMP2 pg pg VCC VCC sg13_hv_pmos w=6u l=2u ng=1 m=1
XMN1 n1 n1 e1 VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMN2 pg n1 r2 VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XQ1 e1 e1 VSS VSS npn13G2 Nx=1
XQ2 e2 e2 VSS VSS npn13G2 Nx=8
XR_1 r2 r_1 VSS rppd w=1u l=4.08u m=1 b=0
XR_2 r_1 r_2 VSS rppd w=1u l=4.08u m=1 b=0
XR_3 r_2 r_3 VSS rppd w=1u l=4.08u m=1 b=0
XR_4 r_3 r_4 VSS rppd w=1u l=4.08u m=1 b=0
XR_5 r_4 e2 VSS rppd w=1u l=4.08u m=1 b=0
XMPIBT IBT pg VCC VCC sg13_hv_pmos w=60u l=2u ng=10 m=1
XMPIBK IBK pg VCC VCC sg13_hv_pmos w=6u l=2u ng=1 m=1
XMPS st pg VCC VCC sg13_hv_pmos w=12u l=2u ng=2 m=1
XMW st VCC VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XMS n1 st VCC VCC sg13_hv_pmos w=2u l=1u ng=1 m=1
XQS1 pg pg s1 VSS npn13G2 Nx=1
XQS2 s1 s1 n1 VSS npn13G2 Nx=1
.ENDS zi_cmp_bias
