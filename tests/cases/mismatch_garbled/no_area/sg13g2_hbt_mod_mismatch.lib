* made-up figures in the kit's syntax, for the mismatch reader's tests
* the long-emitter device comes first, so that a reader that matches a prefix picks the wrong one

.subckt npn13G2l c b e bn
.param Nx=1 le=2.50e-6 dtemp=0
+selft=1
+mm_ok=1

.param qarea='agauss(1, 0.3, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2l c b e s1 t npn13G2l_NX_vbic dtemp=dtemp m=1 area=qarea

.model npn13G2l_NX_vbic npn
+ level = 9
+ is = '1E-17*(Nx*0.25)*vbic_is'
+ nf = 1.5
.ends npn13G2l

* a four terminal regular npn13G2 device
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+Ny=1 le=0.96e-6 we=0.12e-6
+selft=1
+mm_ok=1

.param qarea='agauss(1, 0.2, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1

.model npn13G2_NX_vbic npn
+ level = 9
+ is = '5E-17*(Nx*0.25)*vbic_is'
+ nf = 1.05
+ ibei = '2E-19*(Nx*0.25)*vbic_ibei'

Rsub s1 bn R = '300+100*Nx'
.ends npn13G2
