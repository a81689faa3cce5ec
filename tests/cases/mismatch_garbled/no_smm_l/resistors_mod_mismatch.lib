* made-up figures in the kit's syntax, for the mismatch reader's tests
* rsil comes first with other figures, so that a reader of the wrong block is caught

.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 m=1
+weff=w+0.03e-6
+leff=(b+1)*l
+rzspec=9e-6
+rz=rzspec/w

NR1 1 bn 2 dt rmod_rsil L=leff W=weff m=m
+c1=1 c2=1
+sw_mman=1
+nsmm_rsh='gauss(1, 5, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
+nsmm_w='gauss(1, 5, (mm_ok != 1 ? 0 : 1))'
+nsmm_l='gauss(1, 5, (mm_ok != 1 ? 0 : 1))'

.model rmod_rsil r3_cmc
+rsh=rsh_rsil
+xw=0.03
+rc=rz
+smm_rsh=9 ; relative standard deviation for rsh [%]
+smm_w=0.09
+smm_l=0.09
.ends rsil

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 ps=0.18e-6 trise=0 m=1 sw_et=0
+postsim=0
+kappa=1.85
+rqrc=4.5e-6
+weff=w+0.01e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
+rzspec=40e-6
+rz=rzspec/w-(postsim>0)*rqrc/w

NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
+c1=1 c2=1
+sw_mman=1
+nsmm_rsh='gauss(1, 2, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for w
+nsmm_l='gauss(0.5, 2, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for l

.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.02
+rc=rz
+tc1=170e-6
+smm_rsh=2.0 ; relative standard deviation for rsh [%]
+smm_w=0.02  ; absolute standard deviation for w [um]
.ends rppd
