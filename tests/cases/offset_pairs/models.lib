* models with mismatch switched by mm_ok, in the form of the kit's
.subckt nfet d g s b
+ w=1u l=1u ng=1 m=1 mm_ok=1 as=0
Nnfet d g s b nfet_psp
  + w='agauss(w, nfet_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + l='agauss(l, nfet_dl_mm, (mm_ok != 1 ? 0 : 1))'
  + delvto='agauss(0, nfet_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends

.subckt res 1 2 bn
.param w=1e-6 l=1e-6 mm_ok=1 b=0
NR1 1 bn 2 dt res_model L=l W=w
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; sigmas of rsh
+ tc1='agauss(1, 0.1, 3)'
.ends
