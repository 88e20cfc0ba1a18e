* small bit cell with the two drain branches swapped, for the extraction study tests
.subckt efuse_bitcell BL BLb PD PDb WWL RWL VSS
X1 n__t0 PD__t0 well_1 rsil l=5u w=0.5u postsim=1
X2 n__t1 WWL VSS__t0 VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=0.45u pre_layout=0
X3 VSS__t1 WWL n__t2 VSS sg13_hv_nmos w=10u l=0.45u pre_layout=0
X4 n__t3 RWL BL VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X5 nb PDb well_2 rsil l=5u w=0.5u postsim=1
X6 nb WWL VSS VSS sg13_hv_nmos w=10u l=0.45u pre_layout=0
Rw0 PD PD__n0 12
Rw1 PD__n0 PD__t0 8
Rw2 n__t0 n__n0 15
Rw3 n__n0 n__t1 6
Rw4 n__n0 n__t2 2
Rw5 n__n0 n__t3 40
Rw6 VSS VSS__t0 4
Rw7 VSS VSS__t1 4
Cw0 PD VSS 1e-16
Rfloat0 well_1 0 1e15
.ends efuse_bitcell
