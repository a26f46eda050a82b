* Node L and the master outputs with a few wiring capacitors
.subckt cell op_m on_m VSS
XQ7M on_m op_m l_m VSS npn13g2 nx=1
XQ8M op_m on_m l_m VSS npn13g2 nx=1
C1 VSS l_m 2.0f
C2 l_m op_m 0.5f
C3 l_m on_m 0.5e-15
C4 op_m on_m 1f
C5 VSS op_m 3f
.ends cell
