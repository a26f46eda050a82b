* Small npn card for the hand-calculation parser

* a device the parser must skip
.subckt npnother c b e bn
.param Nx=2
Qother c b e bn npnother_vbic
.model npnother_vbic npn
+ cje = 1e-15
.ends npnother

.subckt npnsmall c b e bn
.param Nx=1 dtemp=0
+le=0.96e-6
+El=le*1e6
Qdev c b e s1 t npnsmall_vbic dtemp=dtemp m=1
.model npnsmall_vbic npn
+ level = 9
+ cje = '8.0E-15*(Nx*0.25)*vbic_cje'
+ pe = 0.9
+ me = 0.12
+ tf = '2.0E-13*((temper+273)/300)**0.7'
+ re = '8*(4/Nx)**1*vbic_rex'
+ is = '4e-17*(Nx*0.25)'
+ cbeo = 2f
+ width = 'El*2'
Rsub s1 bn R = '300+100*Nx'
.ends npnsmall
