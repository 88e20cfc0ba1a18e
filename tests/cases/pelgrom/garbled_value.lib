* Made-up pMOS with area-scaled mismatch

.param demo_pmos_delvto_mm = 5x1m
.param demo_pmos_factuo_mm = 0.004

.subckt demo_pmos d g s b
+ w=1u l=1u ng=1 m=1 mm_ok=1
Ndemo_pmos d g s b demo_pmos_psp
  + w='w' l='l' nf='ng' mult='m'
  + delvto='agauss(0, demo_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
  + factuo='agauss(1, demo_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
